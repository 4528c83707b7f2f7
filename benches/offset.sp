hazel_sar offset: start-up trim search, then the trip point with the found code and at the mid code

.param common_mode_frames=0
.include $ROOT/benches/offset_bench.inc

.end
