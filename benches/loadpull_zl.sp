* unapa28 load that the output network presents to the collectors
* loadpull.py supplies the models.
vcc vcc 0 {vdd}
vsw sw_on 0 {vddd}
xbal c2_p c2_n vcc ant 0 balun_out
xsw ant rxo sw_on 0 trx_switch
xl4 ant rxo 0 lambda4
rlna rxo 0 50
vcol c2_p c2_n dc 0 ac 1 portnum 1 z0 {zref}
vant ant 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 25 24g 30g
set wr_singlescale
wrdata zl.dat s_1_1 s_2_1
.endc
