hazel_sar ripple: six conversions of one input under 3 MHz square VDD ripple

* input 1.3 LSB above mid-scale
.param xin={1.3*2/1024}
.include $ROOT/benches/ripple_converter.inc

.end
