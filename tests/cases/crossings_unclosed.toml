[[spec]]
name = "band_low_edge
figure = "osc.fmin_mhz"
