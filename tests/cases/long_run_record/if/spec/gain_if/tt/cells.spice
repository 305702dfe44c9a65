* The cells of bench gain_if
* rf_core, extracted by the project
* rf_core
