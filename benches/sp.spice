* S-parameters of the driver through its fixture (ports 1 and 2) and at its own pins (ports 3 and 4)
.include $ROOT/benches/fixture.spice
.param lsupply_nh=0
* coupling from OUT to the M1 gate, which the layout adds; a study, 0 in the sign-off
.param coupling_ff=0

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply={lsupply_nh * 1e-9}
CCOUPLING OUT xdut.g1 {coupling_ff * 1e-15}

* the cell's own pins, with the bias fed through lossless elements
XCELL CELL_IN CELL_OUT CELL_VDD CELL_IREF 0 driver
VPORT3 CELL_IN 0 dc 0 portnum 3 z0 50
VPORT4 TEE 0 dc 0 portnum 4 z0 50
CTEE CELL_OUT TEE 1u
LTEE FEED CELL_OUT 1m
VFEED FEED 0 {vdd}
XSUPPLY CELL_VDD 0 vdd_feed lsupply={lsupply_nh * 1e-9}
ISINK CELL_IREF 0 {fixture_iref}
CCELL_COUPLING CELL_OUT xcell.g1 {coupling_ff * 1e-15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach nh 0 0.4 1
  alterparam lsupply_nh = $nh
  reset
  sp dec 40 0.1g 10g
  wrdata fixture_wide_$nh s_1_1 s_2_1 s_1_2 s_2_2
  wrdata cell_wide_$nh s_3_3 s_4_3 s_3_4 s_4_4
  sp lin 21 2.4g 2.6g
  wrdata fixture_band_$nh s_1_1 s_2_1 s_1_2 s_2_2
  wrdata cell_band_$nh s_3_3 s_4_3 s_3_4 s_4_4
end
.endc
.end
