.subckt wincmp isense i_win en lo hi vcc vddd gnd

* SENSE RESISTOR AND THRESHOLD STRING
* One rppd unit (about 1.3 kohm) everywhere, so Rs = unit/5 and the taps sit at
* 15 Rs and 25 Rs below vcc with 100 uA of i_win: 1.5 mA and 2.5 mA of replica current.
xrs1 vcc isense gnd rppd w=4u l=20u b=0 m=1     ; 4 um wide for 0.8 mA each in TX
xrs2 vcc isense gnd rppd w=4u l=20u b=0 m=1
xrs3 vcc isense gnd rppd w=4u l=20u b=0 m=1
xrs4 vcc isense gnd rppd w=4u l=20u b=0 m=1
xrs5 vcc isense gnd rppd w=4u l=20u b=0 m=1
xrt1 vcc tap1 gnd rppd w=4u l=20u b=0 m=1      ; same unit as Rs, so the ratio tracks
xrt2 tap1 tap2 gnd rppd w=4u l=20u b=0 m=1
xrt3 tap2 tap_lo gnd rppd w=4u l=20u b=0 m=1
xrt4 tap_lo tap3 gnd rppd w=4u l=20u b=0 m=1
xrt5 tap3 i_win gnd rppd w=4u l=20u b=0 m=1

* ENABLE BUFFER
xmen1n enb en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen1p enb en vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcenb enb gnd cap_cmim w=3.6u l=3.6u m=1     ; 20 fF, keeps the en edge from kicking enb above vddd
xmen2n enbuf enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2p enbuf enb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sources 30 uA with little drop

* BIAS
* The reference is fed from enbuf, so vbn is at ground whenever en is low and every
* mirror below is cut without a switch in the vcc domain.
xrvb enbuf vbn gnd rppd w=0.5u l=70u b=0 m=1   ; 36k, 10 uA at tt and 5 uA at ss_cold
xqref vbn vbn eref gnd npn13G2 Nx=1
xreref eref gnd gnd rppd w=0.5u l=19u b=0 m=1  ; 10k, 0.1 V, the unit of every mirror

* switched ground
* The dividers and second-stage tails return here, so they draw nothing with en low.
xrbk enbuf bk gnd rppd w=0.5u l=38u b=0 m=1   ; 20k, forced beta near 4 at 80 uA
xqk1 sgnd bk gnd gnd npn13G2 Nx=1                 ; two units for a low saturation voltage
xqk2 sgnd bk gnd gnd npn13G2 Nx=1

* high-side switch
* Off, vsw floats about two junctions above vddd, which keeps xmhs within 1 V.
xmg g g vcc vcc sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 0.85 V of gate drive for xmhs
xqg g vbn eg gnd npn13G2 Nx=1
xreg eg gnd gnd rppd w=0.5u l=19u b=0 m=1
xmhs vsw g vcc vcc sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 50 mV at 0.1 mA

* LOW-EDGE COMPARATOR
* input pair
xqls1 ys_lo isense e1_lo gnd npn13G2 Nx=1         ; four units a side average the area mismatch
xqls2 ys_lo isense e1_lo gnd npn13G2 Nx=1
xqls3 ys_lo isense e1_lo gnd npn13G2 Nx=1
xqls4 ys_lo isense e1_lo gnd npn13G2 Nx=1
xqlt1 yt_lo tap_lo e1_lo gnd npn13G2 Nx=1
xqlt2 yt_lo tap_lo e1_lo gnd npn13G2 Nx=1
xqlt3 yt_lo tap_lo e1_lo gnd npn13G2 Nx=1
xqlt4 yt_lo tap_lo e1_lo gnd npn13G2 Nx=1
xqlb1 e1_lo vbn el1 gnd npn13G2 Nx=1   ; tail, three units, 30 uA
xrlb1 el1 gnd gnd rppd w=0.5u l=19u b=0 m=1
xqlb2 e1_lo vbn el2 gnd npn13G2 Nx=1
xrlb2 el2 gnd gnd rppd w=0.5u l=19u b=0 m=1
xqlb3 e1_lo vbn el3 gnd npn13G2 Nx=1
xrlb3 el3 gnd gnd rppd w=0.5u l=19u b=0 m=1
xrlls vsw ys_lo gnd rppd w=1u l=76u b=0 m=1    ; 20k, 0.6 V full swing at tt
xrllt vsw yt_lo gnd rppd w=1u l=76u b=0 m=1

* level shift
* Follower, then a divider standing on one VBE, so the second pair sits one VBE plus
* about 0.3 V above ground at every corner.
xqlfs vsw ys_lo ws_lo gnd npn13G2 Nx=1
xqlft vsw yt_lo wt_lo gnd npn13G2 Nx=1
xrlas ws_lo ns_lo gnd rppd w=0.5u l=94u b=0 m=1  ; 49k
xrlat wt_lo nt_lo gnd rppd w=0.5u l=94u b=0 m=1
xrlbs ns_lo ds_lo gnd rppd w=0.5u l=77u b=0 m=1  ; 40k, 10 uA with the follower
xrlbt nt_lo dt_lo gnd rppd w=0.5u l=77u b=0 m=1
xqlds ds_lo ds_lo sgnd gnd npn13G2 Nx=1
xqldt dt_lo dt_lo sgnd gnd npn13G2 Nx=1

* second pair
* The collectors are on vddd, and with en low this pair's base-collector junction is
* the third diode between isense and vddd, so the leakage there is in the nA range.
xql2s cs_lo ns_lo e2_lo gnd npn13G2 Nx=1
xql2t ct_lo nt_lo e2_lo gnd npn13G2 Nx=1
xrlt2 e2_lo sgnd gnd rppd w=0.5u l=42u b=0 m=1  ; 22k, about 20 uA
xrlcs vddd cs_lo gnd rppd w=0.5u l=24u b=0 m=1  ; 12.5k, 0.25 V full swing
xrlct vddd ct_lo gnd rppd w=0.5u l=24u b=0 m=1

* CMOS comparator and output
* Mirrored loads give a rail-to-rail out_lo for any common mode of cs and ct. With en
* low, out_lo is held at ground, so lo is low.
xmlns ds3_lo cs_lo s3_lo gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, so s3 stays below the diode loads
xmlnt dt3_lo ct_lo s3_lo gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqlb4 s3_lo vbn el4 gnd npn13G2 Nx=1
xrlb4 el4 gnd gnd rppd w=0.5u l=19u b=0 m=1
xcls3 s3_lo gnd cap_cmim w=8u l=8u m=1 ; 100 fF soaks up the tail's kick at enable
xmlps ds3_lo ds3_lo vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide, about 0.4 V
xmlpt dt3_lo dt3_lo vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlms mr_lo ds3_lo vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlmt out_lo dt3_lo vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlnd mr_lo mr_lo gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for output resistance
xmlno out_lo mr_lo gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmloff out_lo enb gnd gnd sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak, holds lo low while off without a fast edge
xclout out_lo gnd cap_cmim w=3.6u l=3.6u m=1 ; 20 fF against the kick of xmloff's gate
xmlivp outb_lo out_lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xmlivn outb_lo out_lo gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlop lo outb_lo vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; output buffer
xmlon lo outb_lo gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HIGH-EDGE COMPARATOR
* Same as the low edge, against the bottom of the string.
xqhs1 ys_hi isense e1_hi gnd npn13G2 Nx=1
xqhs2 ys_hi isense e1_hi gnd npn13G2 Nx=1
xqhs3 ys_hi isense e1_hi gnd npn13G2 Nx=1
xqhs4 ys_hi isense e1_hi gnd npn13G2 Nx=1
xqht1 yt_hi i_win e1_hi gnd npn13G2 Nx=1
xqht2 yt_hi i_win e1_hi gnd npn13G2 Nx=1
xqht3 yt_hi i_win e1_hi gnd npn13G2 Nx=1
xqht4 yt_hi i_win e1_hi gnd npn13G2 Nx=1
xqhb1 e1_hi vbn eh1 gnd npn13G2 Nx=1
xrhb1 eh1 gnd gnd rppd w=0.5u l=19u b=0 m=1
xqhb2 e1_hi vbn eh2 gnd npn13G2 Nx=1
xrhb2 eh2 gnd gnd rppd w=0.5u l=19u b=0 m=1
xqhb3 e1_hi vbn eh3 gnd npn13G2 Nx=1
xrhb3 eh3 gnd gnd rppd w=0.5u l=19u b=0 m=1
xrhls vsw ys_hi gnd rppd w=1u l=76u b=0 m=1
xrhlt vsw yt_hi gnd rppd w=1u l=76u b=0 m=1

xqhfs vsw ys_hi ws_hi gnd npn13G2 Nx=1
xqhft vsw yt_hi wt_hi gnd npn13G2 Nx=1
xrhas ws_hi ns_hi gnd rppd w=0.5u l=94u b=0 m=1
xrhat wt_hi nt_hi gnd rppd w=0.5u l=94u b=0 m=1
xrhbs ns_hi ds_hi gnd rppd w=0.5u l=77u b=0 m=1
xrhbt nt_hi dt_hi gnd rppd w=0.5u l=77u b=0 m=1
xqhds ds_hi ds_hi sgnd gnd npn13G2 Nx=1
xqhdt dt_hi dt_hi sgnd gnd npn13G2 Nx=1

xqh2s cs_hi ns_hi e2_hi gnd npn13G2 Nx=1
xqh2t ct_hi nt_hi e2_hi gnd npn13G2 Nx=1
xrht2 e2_hi sgnd gnd rppd w=0.5u l=42u b=0 m=1
xrhcs vddd cs_hi gnd rppd w=0.5u l=24u b=0 m=1
xrhct vddd ct_hi gnd rppd w=0.5u l=24u b=0 m=1

xmhns ds3_hi cs_hi s3_hi gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhnt dt3_hi ct_hi s3_hi gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqhb4 s3_hi vbn eh4 gnd npn13G2 Nx=1
xrhb4 eh4 gnd gnd rppd w=0.5u l=19u b=0 m=1
xchs3 s3_hi gnd cap_cmim w=8u l=8u m=1
xmhps ds3_hi ds3_hi vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhpt dt3_hi dt3_hi vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhms mr_hi ds3_hi vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhmt out_hi dt3_hi vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhnd mr_hi mr_hi gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhno out_hi mr_hi gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhoff out_hi enb gnd gnd sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xchout out_hi gnd cap_cmim w=3.6u l=3.6u m=1
xmhivp outb_hi out_hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhivn outb_hi out_hi gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhop hi outb_hi vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhon hi outb_hi gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
xwis isense gnd cparasitic c=20f
xwiw i_win gnd cparasitic c=10f
xwlo lo gnd cparasitic c=10f
xwhi hi gnd cparasitic c=10f
.ends wincmp
