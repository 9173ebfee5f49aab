* bias_mirror output current at one corner

* corner, supply and bias, and the block's netlist, written by run.py into the run folder
.include conditions.spice

XDUT VDD IN OUT VSS bias_mirror

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF IN VSS {iref}
VOUT OUT VSS {vout}

.control
set num_threads=1
op
let iout_ua = i(vout) * 1e6
echo result iout_ua $&iout_ua
echo result vin_v $&v(in)

* gm/Id of the IN device
* The diode's conductance at IN is gm + gds of the IN device, so this reads about 1 % above gm/Id.
tf v(in) iref
let gm_id = -1 / (transfer_function * @iref[dc])
echo result gm_id $&gm_id
.endc

.end
