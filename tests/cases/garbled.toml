[feedback
rf_units = = 4
