* Ports wired straight to a linear two-port of known gain, in place of the fixture and the driver.
* From a 50 ohm source Vs, IN sits at Vs / 2 on its 50 ohm, the amplifier gives 5 Vs, and OUT
* drives 2.5 Vs through 50 ohm into the 50 ohm port, so the transducer gain is 2 x 2.5 = 5 (13.98 dB).
.subckt fixture RFIN RFOUT IN OUT VDD IREF VSS lsupply=0 drive=0
VPORT1 RFIN VSS dc 0 ac 1 sin(0 {drive} 2.5g) portnum 1 z0 50
VPORT2 RFOUT VSS dc 0 ac 0 portnum 2 z0 50
VWIRE1 RFIN IN 0
VWIRE2 OUT RFOUT 0
.ends fixture

.subckt driver IN OUT VDD IREF VSS
RIN IN VSS 50
EAMP AMP VSS IN VSS 10
RSERIES AMP OUT 50
.ends driver
