* Fixture of the driver's benches: 50 ohm ports, the choke and an L-section on each side at Q = 5,
* the supply inductance at the VDD pin and the reference sink. The values are those of
* blocks/driver/sizing.json, which the netlist step writes out as .param lines.
.include $ROOT/build/netlists/driver_fixture.spice
.param fixture_w0={6.283185307179586 * fixture_frequency}

.subckt fixture RFIN RFOUT IN OUT VDD IREF VSS lsupply=0 drive=0
* ports
VPORT1 RFIN VSS dc 0 ac 1 sin(0 {drive} {fixture_frequency}) portnum 1 z0 50
VPORT2 RFOUT VSS dc 0 ac 0 portnum 2 z0 50

* input: series L from the port, shunt C at IN
LFEED RFIN IN {fixture_feed}
RFEED RFIN IN {fixture_q * fixture_w0 * fixture_feed}
CSHUNT IN SHUNT {fixture_shunt}
RSHUNT SHUNT VSS {1 / (fixture_q * fixture_w0 * fixture_shunt)}

* output: the choke, which is also the L-section's shunt inductor, and a series C to the port
VSUPPLY SUPPLY VSS {vdd}
LCHOKE SUPPLY OUT {fixture_choke}
RCHOKE SUPPLY OUT {fixture_q * fixture_w0 * fixture_choke}
CBLOCK OUT BLOCK {fixture_blocking}
RBLOCK BLOCK RFOUT {1 / (fixture_q * fixture_w0 * fixture_blocking)}

XSUPPLY VDD VSS vdd_feed lsupply={lsupply}
ISINK IREF VSS {fixture_iref}
.ends fixture

* VDD pin, through the tile's wiring at Q = 10; a zero inductance is a short
.subckt vdd_feed VDD VSS lsupply=0
VPIN PIN VSS {vdd}
LSUPPLY PIN VDD {max(lsupply, 1e-18)}
RSUPPLY PIN VDD {max(fixture_supply_q * fixture_w0 * lsupply, 1e-6)}
.ends vdd_feed
