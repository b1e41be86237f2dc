* TEST PARAMETERS
.param supply=1.8
.param f_centre_0=4.1e9 f_span_0=100e6   $ fast band
.param v_centre=0.9 v_width=0.5
