* unapa28 load-pull of the two stages at 28 GHz
* loadpull.py supplies the models, the le_line under test, the load and the drive.

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref dc 100u
rref vcc iref 10meg
xref iref vddd vddd i_drv i_out i_win i_osc vcc 0 iref_dist
xbias_drv i_drv vddd vb_drv vcc 0 pa_bias
xbias_out i_out vddd vb_out vcc 0 pa_bias
rwin vcc i_win 10k
rosc vcc i_osc 10k
rsense vcc isense 250
xrcas1 vcc vcas 0 rppd w=1u l=14u b=0 m=1
xrcas2 vcas 0 0 rppd w=1u l=25u b=0 m=1
xccas vcas 0 cap_cmim w=20u l=20u m=1

* DRIVE
bsrcp srcp 0 v = v(env) * sin(2 * pi * 28e9 * time)
bsrcn srcn 0 v = -v(env) * sin(2 * pi * 28e9 * time)
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

* TWO STAGES
xin rfin_p rfin_n b1_p b1_n ct_drv 0 xfmr_in
xrct ct_drv vb_drv 0 rppd w=10u l=0.5u b=0 m=1
xdrv b1_p b1_n c1_p c1_n vb_drv isense 0 pa_driver
xis c1_p c1_n vcc b2_p b2_n vb_out 0 xfmr_is
xout b2_p b2_n e2_p e2_n c2_p c2_n vb_out vcas isense 0 pa_output
xle e2_p e2_n 0 le_line

* LOAD PORT
* Centre-fed through ideal chokes, and a series R with L or C between the collectors
* sets the load at 28 GHz.
lfp vcc c2_p 20n
lfn vcc c2_n 20n
ccp c2_p lp 20p
ccn c2_n ln 20p
rload lp lx {rload}
lload lx ly {lload}
cload ly ln {cload}
rdcp lp 0 1meg
rdcn ln 0 1meg
rdcx ly 0 1meg
