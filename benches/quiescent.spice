* Quiescent point of the driver through its fixture
.include $ROOT/benches/fixture.spice

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=0

.control
op
* every DC current of the bench's 1.2 V sources, the mirror's reference branch with them
let iq_ma = -(i(v.xfix.vsupply) + i(v.xfix.xsupply.vpin)) * 1e3
let mid_v = v(xdut.mid)
* the VDD pin feeds the mirror, which passes the reference to IREF and the rest to the replica
let vdd_ua = -i(v.xfix.xsupply.vpin) * 1e6
echo iq_ma = $&iq_ma
echo mid_v = $&mid_v
echo vdd_ua = $&vdd_ua
.endc
.end
