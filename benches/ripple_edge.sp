hazel_sar ripple: six conversions of an input 3 LSB above a coarse threshold under 3 MHz square VDD ripple

* input 3 LSB above the coarse threshold at -0.375 V, three units from mid-scale
.param xin={-0.375 + 3*2/1024}
.include $ROOT/benches/ripple_converter.inc

.end
