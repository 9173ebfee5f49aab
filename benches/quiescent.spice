* Quiescent point of the driver through its fixture
.include $ROOT/benches/fixture.spice

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=0

.control
op
* every DC current of the bench's 1.2 V sources, the mirror's reference branch with them
let iq_ma = -(i(v.xfix.vsupply) + i(v.xfix.xsupply.vpin)) * 1e3
let mid_v = v(xdut.mid)
echo iq_ma = $&iq_ma
echo mid_v = $&mid_v
.endc
.end
