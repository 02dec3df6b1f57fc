* trx_switch alone: on resistance and off capacitance at rx
.include "../cells/trx_switch.spice"

vsw sw_src 0 dc {vddd}
rsw sw_src sw_on 1k
xdut ant rx sw_on 0 trx_switch
rant ant 0 50

* One ampere of AC into rx reads its impedance in ohms.
iprobe 0 rx dc 1m ac 1

.control
op
let ron = v(rx) / 1m
echo "ron_ohm = $&ron"
alter vsw dc = 0
ac lin 1 28G 28G
let coff = 1e15 * imag(1 / v(rx)) / (2 * pi * 28e9)
echo "coff_ff = $&coff"
.endc
.end
