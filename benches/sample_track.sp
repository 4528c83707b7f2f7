sampling switches of one side: a 1 V input step tracked through 1 kohm

* Two sampling windows of 250 ns as in the converter, 500 ns apart. The input is 0 V
* in the first and steps to 1 V as the second opens, so every unit starts a full
* volt away. The error is read from the units as smp starts to fall.
.param tsample=250n tframe=500n tedge=0.3n

vdd vdd 0 {vdd}
vref vref 0 {vref}
vins vins 0 pwl(0 0 {tframe} 0 {tframe+tedge} 1.0)
rin vins vin 1k

* smp with 0.3 ns edges through 200 ohm, as from the controller's bridges
vsmp smps 0 pwl(0 0 1n 0 {1n+tedge} {vdd} {1n+tsample} {vdd} {1n+tsample+tedge} 0
+ {tframe} 0 {tframe+tedge} {vdd} {tframe+tsample} {vdd} {tframe+tsample+tedge} 0)
rsmp smps smp 200

* the driver, the line to the row (estimate, as at the top level) and sixteen
* units of 70 fF to ground
Xsd smp ngate pgate vref 0 sample_driver
cw_ngate ngate 0 16f
cw_pgate pgate 0 16f
Xs0 vin bot0 ngate pgate vref 0 sample_switch
Xs1 vin bot1 ngate pgate vref 0 sample_switch
Xs2 vin bot2 ngate pgate vref 0 sample_switch
Xs3 vin bot3 ngate pgate vref 0 sample_switch
Xs4 vin bot4 ngate pgate vref 0 sample_switch
Xs5 vin bot5 ngate pgate vref 0 sample_switch
Xs6 vin bot6 ngate pgate vref 0 sample_switch
Xs7 vin bot7 ngate pgate vref 0 sample_switch
Xs8 vin bot8 ngate pgate vref 0 sample_switch
Xs9 vin bot9 ngate pgate vref 0 sample_switch
Xs10 vin bot10 ngate pgate vref 0 sample_switch
Xs11 vin bot11 ngate pgate vref 0 sample_switch
Xs12 vin bot12 ngate pgate vref 0 sample_switch
Xs13 vin bot13 ngate pgate vref 0 sample_switch
Xs14 vin bot14 ngate pgate vref 0 sample_switch
Xs15 vin bot15 ngate pgate vref 0 sample_switch
XC0 bot0 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC1 bot1 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC2 bot2 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC3 bot3 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC4 bot4 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC5 bot5 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC6 bot6 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC7 bot7 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC8 bot8 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC9 bot9 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC10 bot10 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC11 bot11 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC12 bot12 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC13 bot13 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC14 bot14 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1
XC15 bot15 0 cap_cmim w=6.78e-6 l=6.78e-6 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vins) v(bot0) v(bot15) v(ngate) v(pgate)
tran 1n 760n

* error at the end of sampling, from the source's own level
let vs = 0
let b0 = 0
let b15 = 0
meas tran vs find v(vins) at=750n
meas tran b0 find v(bot0) at=750n
meas tran b15 find v(bot15) at=750n
if (vs < 0.9 or b0 < 0.5 or b15 < 0.5)
  echo "track_error_mv = 1e9"
else
  let track_error_mv = max(abs(b0 - vs), abs(b15 - vs))*1000
  echo "track_error_mv = $&track_error_mv"
end

* the same 125 ns after the step: in a tracking frame the top switch opens half a
* clock before the end of the three sampling clocks that the vote clocks leave
let c0 = 0
let c15 = 0
meas tran c0 find v(bot0) at=625n
meas tran c15 find v(bot15) at=625n
if (vs < 0.9 or c0 < 0.5 or c15 < 0.5)
  echo "track_error_short_mv = 1e9"
else
  let track_error_short_mv = max(abs(c0 - vs), abs(c15 - vs))*1000
  echo "track_error_short_mv = $&track_error_short_mv"
end

* time from the step for the last unit to come within 1/4 LSB
let settle_ns = 1e9
let tq = 0
meas tran tq when v(bot15)=0.99951 cross=last from=500n to=750n
if (tq > 500n)
  let settle_ns = (tq - 500n)*1e9
end
echo "settle_ns = $&settle_ns"
.endc

.end
