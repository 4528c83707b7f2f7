hazel_sar ripple: six conversions of an input near negative full scale under 3 MHz square VDD ripple

* input near negative full scale, where the two sides sample far apart
.param xin=-0.9
.include $ROOT/benches/ripple_converter.inc

.end
