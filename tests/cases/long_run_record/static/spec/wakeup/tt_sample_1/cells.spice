* The cells of bench wakeup
* rf_core, extracted by the project
* rf_core
