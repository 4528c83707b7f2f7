cdac_array plate capacitances to the top plate from ac runs

* every node held by a source, each drive one at a time
vtop top 0 dc {vcm} ac 0
vb0 b0 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb9 b9 0 dc 0 ac 0
vb10 b10 0 dc 0 ac 0
vb11 b11 0 dc 0 ac 0
vb12 b12 0 dc 0 ac 0
vb13 b13 0 dc 0 ac 0
vb14 b14 0 dc 0 ac 0
vb15 b15 0 dc 0 ac 0
vf0 f0 0 dc 0 ac 0
vf1 f1 0 dc 0 ac 0
vf2 f2 0 dc 0 ac 0
vf3 f3 0 dc 0 ac 0
vf4 f4 0 dc 0 ac 0
vf5 f5 0 dc 0 ac 0
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 f0 f1 f2 f3 f4 f5 0 cdac_array

* a lone kit unit, for the share of a drawn unit beyond the kit's device
vref_top ref_top 0 dc {vcm} ac 0
vref_bot ref_bot 0 dc 0 ac 1
xref ref_top ref_bot cap_cmim w=6.78u l=6.78u

.control
set num_threads=1
set values = ( )

* one plate driven, the current into the top plate gives its capacitance
foreach plate b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 f0 f1 f2 f3 f4 f5
  alter v$plate acmag = 1
  ac lin 1 1meg 1meg
  let c = 1e15*abs(imag(vtop#branch))/(2*pi*1e6)
  echo "c_$plate: $&c"
  set values = ( $values $&c )
  alter v$plate acmag = 0
  destroy all
end

* the top plate driven: plates and everything else on it
alter vtop acmag = 1
ac lin 1 1meg 1meg
let top = 1e15*abs(imag(vtop#branch))/(2*pi*1e6)
let lone = 1e15*abs(imag(vref_top#branch))/(2*pi*1e6)
compose caps values $values
let units = caps[0,15]
let fine = caps[16,21]

* one unit is 32 LSB, the six fine plates should be 63/32 of it
let unit = mean(units)
let fine_sum = mean(fine)*length(fine)
let ideal = unit*63/32
let unit_error_lsb = 32*vecmax(abs(units - unit))/unit
let span_error_lsb = 32*abs(fine_sum - ideal)/unit
let span_error_pct = 100*(fine_sum/ideal - 1)
let top_parasitic_ff = top - mean(caps)*length(caps)
let unit_extra_ff = vecmax(units) - lone

echo "unit_ff = $&unit"
echo "fine_sum_ff = $&fine_sum"
echo "unit_error_lsb = $&unit_error_lsb"
echo "span_error_lsb = $&span_error_lsb"
echo "span_error_pct = $&span_error_pct"
echo "top_parasitic_ff = $&top_parasitic_ff"
echo "unit_extra_ff = $&unit_extra_ff"
.endc
.end
