hazel_sar offset at the common-mode ends: trip points with the code found at vcm, plates 25 mV above and below

.param common_mode_frames=1
.include $ROOT/benches/offset_bench.inc

.end
