* The cells of bench sparam
* reuband_core, extracted by Magic
.subckt reuband_core a b
.ends
* reuband_bias
.subckt reuband_bias a b
.ends
