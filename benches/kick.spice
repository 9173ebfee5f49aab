* The driver through its fixture under a held drive, with a current pulse into one node
.include $ROOT/benches/fixture.spice
* KLU runs the extracted stack 2.5 times as fast as the default solver, with the same figures
.options reltol=${reltol} klu

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=${lsupply} drive=${drive}
IKICK 0 ${node} pulse(0 ${current} ${at} ${edge} ${edge} ${width})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} ${start} ${step}
let gate_v = v(xdut.g1)
let mid_v = v(xdut.mid)
let out_v = v(out)
wrdata kick gate_v mid_v out_v
.endc
.end
