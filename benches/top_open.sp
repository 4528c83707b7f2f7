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

* plates before the edge and once the dummies have taken their charge, 23 ns on
let pa = 0
let pb = 0
let na = 0
let nb = 0
let vc = 0
meas tran pa find v(topp) at=224n
meas tran na find v(topn) at=224n
meas tran vc find v(vcms) at=224n
meas tran pb find v(topp) at=248n
meas tran nb find v(topn) at=248n
if (pa < 0.3 or na < 0.3 or pb = 0 or nb = 0)
  echo "cm_step_mv = 1e9"
  echo "settle_error_mv = 1e9"
else
  let cm_step_mv = abs((pb + nb)/2 - (pa + na)/2)*1000
  let settle_error_mv = max(abs(pa - vc), abs(na - vc))*1000
  echo "cm_step_mv = $&cm_step_mv"
  echo "settle_error_mv = $&settle_error_mv"
end
.endc

.end
