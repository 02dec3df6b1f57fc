* pa_bias alone: vb and its source impedance at 0.1 mA in
.include "../cells/pa_bias.spice"

vcc vcc 0 {vdd}
ven en_src 0 {vddd}
ren en_src en 1k
iin vcc iin dc 100u
rin vcc iin 100meg
xdut iin en vb vcc 0 pa_bias

* One ampere of AC into vb reads its impedance in ohms.
iprobe 0 vb dc 0 ac 1

.control
op
let vb_v = v(vb)
echo "vb_v = $&vb_v"
ac lin 1 1k 1k
let zout = mag(v(vb))
echo "vb_zout_ohm = $&zout"
.endc
.end
