* unapa28 output network: the modelled returns seen from the collectors and emitters
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ
.include "$ROOT/passives/fitted/balun_out.spice"
.include "$ROOT/passives/fitted/ct_feed.spice"
.include "$ROOT/passives/fitted/le_line.spice"

* OUTPUT NETWORK
* The models that unapa28_core includes, connected as there, with every return, the
* supply's decoupling and the antenna load on ret instead of ground. Only lret joins ret
* to ground, so where every model's return reaches its terminals, lret adds exactly
* 2 j w lret to the common-mode impedance of a driven pair.
xbal c_p c_n ct ant ret balun_out
xct ct vcc ret ct_feed
xcct ct ret cap_cmim w=6.4u l=6.4u m=1
xrct2 ct vcc ret rppd w=1u l=0.5u b=0 m=1
xle e_p e_n ret le_line
vdec vcc ret dc 0
rant ant ret 50
lret ret 0 1p

* COMMON-MODE DRIVE
* 1 A into each terminal of a pair, collectors and emitters one after the other
icol_p 0 c_p dc 0 ac 1
icol_n 0 c_n dc 0 ac 1
iemi_p 0 e_p dc 0 ac 0
iemi_n 0 e_n dc 0 ac 0

.control
set wr_singlescale
ac lin 12 48.5g 59g
wrdata returns_col_1p.dat v(c_p)
alter lret 21p
ac lin 12 48.5g 59g
wrdata returns_col_21p.dat v(c_p)
alter @icol_p[acmag] = 0
alter @icol_n[acmag] = 0
alter @iemi_p[acmag] = 1
alter @iemi_n[acmag] = 1
ac lin 12 48.5g 59g
wrdata returns_emi_21p.dat v(e_p)
alter lret 1p
ac lin 12 48.5g 59g
wrdata returns_emi_1p.dat v(e_p)
.endc
.end
