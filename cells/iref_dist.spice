.subckt iref_dist iref en_drv en_out i_drv i_out i_win i_osc vcc gnd

* REFERENCE
* The beta helper feeds the eight mirror bases, so the pin sits at two VBE plus the
* 0.3 V emitter drop (about 1.8 V) and not at one VBE.
xqd1 iref bl ed1 gnd npn13G2 Nx=1             ; unit device, 50 uA
xrd1 ed1 gnd gnd rppd w=1u l=22.9u b=0 m=1    ; 6 kohm, 0.3 V
xqd2 iref bl ed2 gnd npn13G2 Nx=1
xrd2 ed2 gnd gnd rppd w=1u l=22.9u b=0 m=1
xqbh vcc iref bl gnd npn13G2 Nx=1
xrbh bl gnd gnd rppd w=0.5u l=20u b=2 m=1     ; 31 kohm, 34 uA standing current
xcref iref gnd cap_cmim w=10u l=10u m=1       ; 150 fF, settles the reference loop

* DRIVER CHANNEL
* The driver self-heats and avalanches at Vce = vcc, so at equal iin it would run 8%
* above its output stage. i_drv is made 93 uA to bring both to 0.5 mA a unit at tt.
xqsd pgd bl esd gnd npn13G2 Nx=1
xrsd esd cutd gnd rppd w=1u l=49.5u b=0 m=1   ; 13 kohm, 23 uA into p0d
* The divider puts the gate at 0.91 of the pin, so that the edge overshoot of a logic
* driver at 1.32 V stays off the gate.
xrgd en_drv gd gnd rppd w=0.5u l=38u b=0 m=1  ; 20 kohm
xrgd2 gd gnd gnd rppd w=0.5u l=38.5u b=9 m=1  ; 200 kohm
xmcd cutd gd gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The bleed leaves about 2 uA in the sink when en_drv is low, so the off drains below
* sit at set voltages instead of leakage-defined ones.
xrbd cutd gnd gnd rppd w=0.5u l=48u b=9 m=1   ; 250 kohm
xp0d pgd pgd vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u       ; 0.15 V overdrive, room for 0.3 V drain swing at ss_cold
xp1d1 xd pgd vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      ; four units, 1:4
xp1d2 xd pgd vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp1d3 xd pgd vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp1d4 xd pgd vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xcpgd pgd vcc cap_cmim w=10u l=10u m=1        ; 150 fF, gate line filter
* Isolating PMOS in its own well. With the channel off, xd settles just above vhalf and
* i_drv is held at one VBE by pa_bias, so no MOS of the chain sees more than about 1 V.
xp2d i_drv vhalf xd xd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; 0.1 V drop when on

* OUTPUT CHANNEL
xqso pgo bl eso gnd npn13G2 Nx=1
xrso eso cuto gnd rppd w=1u l=45.8u b=0 m=1   ; 12 kohm, 25 uA into p0o, i_out 99 uA
xrgo en_out go gnd rppd w=0.5u l=38u b=0 m=1
xrgo2 go gnd gnd rppd w=0.5u l=38.5u b=9 m=1
xmco cuto go gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbo cuto gnd gnd rppd w=0.5u l=48u b=9 m=1
xp0o pgo pgo vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp1o1 xo pgo vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp1o2 xo pgo vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp1o3 xo pgo vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp1o4 xo pgo vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xcpgo pgo vcc cap_cmim w=10u l=10u m=1
xp2o i_out vhalf xo xo sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* ISOLATION GATE
xrh1 vcc vhalf gnd rppd w=0.5u l=29u b=9 m=1  ; 150 kohm, 8 uA
xrh2 vhalf gnd gnd rppd w=0.5u l=29u b=9 m=1
xch vhalf gnd cap_cmim w=20u l=20u m=1        ; 0.6 pF, holds vhalf through the edges

* SELF-TEST SINKS
* Always on, since iref_dist has no test enable.
xqw1 i_win bl ew1 gnd npn13G2 Nx=1            ; two units, 100 uA
xrw1 ew1 gnd gnd rppd w=1u l=22.9u b=0 m=1
xqw2 i_win bl ew2 gnd npn13G2 Nx=1
xrw2 ew2 gnd gnd rppd w=1u l=22.9u b=0 m=1
xqo1 i_osc bl eo1 gnd npn13G2 Nx=1
xro1 eo1 gnd gnd rppd w=1u l=22.9u b=0 m=1
xqo2 i_osc bl eo2 gnd npn13G2 Nx=1
xro2 eo2 gnd gnd rppd w=1u l=22.9u b=0 m=1

* WIRE LOADS
xwbl bl gnd cparasitic c=10f
xwdrv i_drv gnd cparasitic c=20f
xwout i_out gnd cparasitic c=20f
xwwin i_win gnd cparasitic c=20f
xwosc i_osc gnd cparasitic c=20f
.ends iref_dist
