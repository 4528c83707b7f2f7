top-plate switches of both sides opening together: common-mode step

* smpt with a 0.3 ns edge through 200 ohm, as from the controller's bridges, falling
* after a sampling window; each top plate carries about 1.35 pF
.param topen=225n tedge=0.3n

vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vsmpt smpts 0 pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
rsmpt smpts smpt 200

Xtp topp vcm smpt vdd 0 top_switch
Xtn topn vcm smpt vdd 0 top_switch
XCp topp 0 cap_cmim w=30e-6 l=30e-6 m=1
XCn topn 0 cap_cmim w=30e-6 l=30e-6 m=1
.ic v(topp)={vcm} v(topn)={vcm}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(topp) v(topn) v(vcm) v(smpt)
tran 1n 250n
let common = (v(topp) + v(topn))/2

* plates before the edge and once the dummies have taken their charge, 20 ns on,
* as the converter's dc bench reads them
let pa = 0
let pb = 0
let na = 0
let nb = 0
let vc = 0
meas tran pa find v(topp) at=224n
meas tran na find v(topn) at=224n
meas tran vc find v(vcm) at=224n
meas tran pb find v(topp) at=245n
meas tran nb find v(topn) at=245n
let low = 0
let high = 0
meas tran low min common from=225n to=245n
meas tran high max common from=225n to=245n
if (pa < 0.3 or na < 0.3 or pb = 0 or nb = 0)
  echo "cm_step_mv = 1e9"
  echo "cm_peak_mv = 1e9"
  echo "settle_error_mv = 1e9"
else
  let cm_step_mv = abs((pb + nb)/2 - (pa + na)/2)*1000
  let cm_peak_mv = max(abs(low - (pa + na)/2), abs(high - (pa + na)/2))*1000
  let settle_error_mv = max(abs(pa - vc), abs(na - vc))*1000
  echo "cm_step_mv = $&cm_step_mv"
  echo "cm_peak_mv = $&cm_peak_mv"
  echo "settle_error_mv = $&settle_error_mv"
end
.endc

.end
