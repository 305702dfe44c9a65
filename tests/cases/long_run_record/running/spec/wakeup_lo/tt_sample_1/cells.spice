* The cells of bench wakeup_lo
* rf_core, extracted by the project
* rf_core
