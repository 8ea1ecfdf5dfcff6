* The cells of bench dac_capacitance
