* One held drive of the driver through its fixture, written out over its last periods
.include $ROOT/benches/fixture.spice
* KLU runs the extracted stack 2.5 times as fast as the default solver, with the same figures
.options reltol=${reltol} klu

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=0 drive=${drive}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} ${start} ${step}

* the port's voltage, under a name that is no node of the deck, so that v(out) below reads OUT (DR42)
let port_v = v(rfout)

* supply currents, positive out of the sources
let i_choke = -i(v.xfix.vsupply)
let i_vdd = -i(v.xfix.xsupply.vpin)

* drain to source, and source to drain for the mirror's PMOS
let vds_m1 = v(xdut.mid)
let vds_m2 = v(out) - v(xdut.mid)
let vds_m1r = v(xdut.midr)
let vds_m2r = v(xdut.gr) - v(xdut.midr)
let vds_mp1 = v(vdd) - v(iref)
let vds_mp2 = v(vdd) - v(xdut.gr)
wrdata held port_v i_choke i_vdd vds_m1 vds_m2 vds_m1r vds_m2r vds_mp1 vds_mp2
.endc
.end
