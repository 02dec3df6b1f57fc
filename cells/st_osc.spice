.subckt st_osc en i_osc clk vddd gnd

* BIAS
* i_osc is sunk by an npn mirror whose collector must stay near 0.7 V or more, so the
* PMOS that sources it is regulated by a follower and sits about 0.15 V below vddd.
xmref i_osc gp vddd vddd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80u pd=80u ; wide, near weak inversion at 100 uA
xmfol vddd i_osc gp gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20u pd=20u ; VGS a little below the PMOS's
xrfol gp gnd gnd rppd w=0.5u l=60u b=0 m=1   ; 31k, 20 uA in the follower
xcref i_osc gnd cap_cmim w=40u l=40u m=1  ; 2.4 pF, dominant pole of the regulation loop
xmpn gn gp vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1/10 of xmref
xmnd gn gn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the NMOS starve devices

* RING
* Five starved stages with 10 uA each way. The first is a NAND so en low parks the ring
* with x4 low.
xmsp1 sp1 gp vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA starve, 1/10 of xmref
xmap1 x1 en sp1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switches, small against the starve devices
xmbp1 x1 x5 sp1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman1 x1 x5 na1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn1 na1 en sn1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1 sn1 gn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA starve
xc1 x1 gnd cap_cmim w=4.5u l=4.5u m=1             ; 30 fF sets about 1.9 ns a stage

xmsp2 sp2 gp vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip2 x2 x1 sp2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin2 x2 x1 sn2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2 sn2 gn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 x2 gnd cap_cmim w=4.5u l=4.5u m=1

xmsp3 sp3 gp vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip3 x3 x2 sp3 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin3 x3 x2 sn3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3 sn3 gn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3 x3 gnd cap_cmim w=4.5u l=4.5u m=1

xmsp4 sp4 gp vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip4 x4 x3 sp4 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin4 x4 x3 sn4 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn4 sn4 gn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 x4 gnd cap_cmim w=4.5u l=4.5u m=1

xmsp5 sp5 gp vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip5 x5 x4 sp5 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin5 x5 x4 sn5 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn5 sn5 gn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc5 x5 gnd cap_cmim w=4.5u l=4.5u m=1

* OUTPUT BUFFER
xmo1p y1 x4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; squares the slow ring edge
xmo1n y1 x4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2p clk y1 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the clock tree
xmo2n clk y1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xwclk clk gnd cparasitic c=10f
xwosc i_osc gnd cparasitic c=10f
.ends st_osc
