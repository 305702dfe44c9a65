* The cells of bench gain
* rf_core, extracted by the project
* rf_core
