* pa_output alone: quiescent current of the stage and of its replicas at nominal vb
.include "../cells/pa_output.spice"

vcc vcc 0 {vdd}
vvb vb_src 0 1.0
rvb vb_src vb 4
rbp vb b_p 20
rbn vb b_n 20
vmcp vcc c_p 0
vmcn vcc c_n 0
vmis vcc isense 0

* cascode base divider, as in the core
xrcas1 vcc vcas 0 rppd w=1u l=14u b=0 m=1
xrcas2 vcas 0 0 rppd w=1u l=25u b=0 m=1

xdut b_p b_n 0 0 c_p c_n vb vcas isense 0 pa_output

.control
op
let stage = i(vmcp) + i(vmcn)
let ratio = 6 * i(vmis) / stage
let stage_ma = 1000 * stage
echo "stage_ma = $&stage_ma"
echo "replica_ratio = $&ratio"
.endc
.end
