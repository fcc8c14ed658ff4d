v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by gen_schematic.tcl from cdac.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}
T {cdac   binary-weighted top-plate sampling array} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -350 0 0 {name=p1 lab=vref}
C {iopin.sym} -380 -320 0 0 {name=p2 lab=vdd}
C {iopin.sym} -380 -290 0 0 {name=p3 lab=vss}
C {iopin.sym} -380 -260 0 0 {name=p4 lab=top}
C {opin.sym} -380 -230 0 0 {name=p5 lab=vcm}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=bit[9:0]}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb9[511:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=plate9}
T {Cb9[511:0] 1.75e-6 x 1.75e-6: bit 9, 512 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mpb9 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} 440 -30 0 1 {name=l3 lab=vref}
C {lab_pin.sym} 440 30 0 1 {name=l4 lab=plate9}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=drive9}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=vref}
T {Mpb9 24u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mnb9 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 860 -30 0 1 {name=l7 lab=plate9}
C {lab_pin.sym} 860 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=drive9}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=vss}
T {Mnb9 12u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mpd9 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=drive9}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=bit[9]}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vdd}
T {Mpd9 2.4u/0.13u: input inverter, a tenth of the plate inverter} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mnd9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=drive9}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=bit[9]}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=vss}
T {Mnd9 1.2u/0.13u: input inverter, a tenth of the plate inverter} 1720 -60 0 0 0.2 0.2 {}
C {capa.sym} 2100 0 0 0 {name=Cwb9 value=2f m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=plate9}
C {lab_pin.sym} 2100 30 0 1 {name=l20 lab=vss}
T {Cwb9 2f: wire load estimate} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cb8[255:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l21 lab=top}
C {lab_pin.sym} 0 630 0 1 {name=l22 lab=plate8}
T {Cb8[255:0] 1.75e-6 x 1.75e-6: bit 8, 256 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=Mpb8 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 440 570 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 440 630 0 1 {name=l24 lab=plate8}
C {lab_pin.sym} 400 600 0 0 {name=l25 lab=drive8}
C {lab_pin.sym} 440 600 0 1 {name=l26 lab=vref}
T {Mpb8 12u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=Mnb8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 860 570 0 1 {name=l27 lab=plate8}
C {lab_pin.sym} 860 630 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l29 lab=drive8}
C {lab_pin.sym} 860 600 0 1 {name=l30 lab=vss}
T {Mnb8 6u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=Mpd8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1280 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 630 0 1 {name=l32 lab=drive8}
C {lab_pin.sym} 1240 600 0 0 {name=l33 lab=bit[8]}
C {lab_pin.sym} 1280 600 0 1 {name=l34 lab=vdd}
T {Mpd8 1.2u/0.13u: input inverter, a tenth of the plate inverter} 1300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=Mnd8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1700 570 0 1 {name=l35 lab=drive8}
C {lab_pin.sym} 1700 630 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1660 600 0 0 {name=l37 lab=bit[8]}
C {lab_pin.sym} 1700 600 0 1 {name=l38 lab=vss}
T {Mnd8 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1720 540 0 0 0.2 0.2 {}
C {capa.sym} 2100 600 0 0 {name=Cwb8 value=2f m=1}
C {lab_pin.sym} 2100 570 0 1 {name=l39 lab=plate8}
C {lab_pin.sym} 2100 630 0 1 {name=l40 lab=vss}
T {Cwb8 2f: wire load estimate} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cb7[127:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l41 lab=top}
C {lab_pin.sym} 0 1230 0 1 {name=l42 lab=plate7}
T {Cb7[127:0] 1.75e-6 x 1.75e-6: bit 7, 128 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=Mpb7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 440 1170 0 1 {name=l43 lab=vref}
C {lab_pin.sym} 440 1230 0 1 {name=l44 lab=plate7}
C {lab_pin.sym} 400 1200 0 0 {name=l45 lab=drive7}
C {lab_pin.sym} 440 1200 0 1 {name=l46 lab=vref}
T {Mpb7 6u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=Mnb7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 860 1170 0 1 {name=l47 lab=plate7}
C {lab_pin.sym} 860 1230 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l49 lab=drive7}
C {lab_pin.sym} 860 1200 0 1 {name=l50 lab=vss}
T {Mnb7 3u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=Mpd7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 1170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1280 1230 0 1 {name=l52 lab=drive7}
C {lab_pin.sym} 1240 1200 0 0 {name=l53 lab=bit[7]}
C {lab_pin.sym} 1280 1200 0 1 {name=l54 lab=vdd}
T {Mpd7 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=Mnd7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 1170 0 1 {name=l55 lab=drive7}
C {lab_pin.sym} 1700 1230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1660 1200 0 0 {name=l57 lab=bit[7]}
C {lab_pin.sym} 1700 1200 0 1 {name=l58 lab=vss}
T {Mnd7 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 1140 0 0 0.2 0.2 {}
C {capa.sym} 2100 1200 0 0 {name=Cwb7 value=2f m=1}
C {lab_pin.sym} 2100 1170 0 1 {name=l59 lab=plate7}
C {lab_pin.sym} 2100 1230 0 1 {name=l60 lab=vss}
T {Cwb7 2f: wire load estimate} 2140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Cb6[63:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l61 lab=top}
C {lab_pin.sym} 0 1830 0 1 {name=l62 lab=plate6}
T {Cb6[63:0] 1.75e-6 x 1.75e-6: bit 6, 64 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=Mpb6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 440 1770 0 1 {name=l63 lab=vref}
C {lab_pin.sym} 440 1830 0 1 {name=l64 lab=plate6}
C {lab_pin.sym} 400 1800 0 0 {name=l65 lab=drive6}
C {lab_pin.sym} 440 1800 0 1 {name=l66 lab=vref}
T {Mpb6 3u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=Mnb6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 860 1770 0 1 {name=l67 lab=plate6}
C {lab_pin.sym} 860 1830 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l69 lab=drive6}
C {lab_pin.sym} 860 1800 0 1 {name=l70 lab=vss}
T {Mnb6 1.5u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=Mpd6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 1770 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1280 1830 0 1 {name=l72 lab=drive6}
C {lab_pin.sym} 1240 1800 0 0 {name=l73 lab=bit[6]}
C {lab_pin.sym} 1280 1800 0 1 {name=l74 lab=vdd}
T {Mpd6 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=Mnd6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 1770 0 1 {name=l75 lab=drive6}
C {lab_pin.sym} 1700 1830 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1660 1800 0 0 {name=l77 lab=bit[6]}
C {lab_pin.sym} 1700 1800 0 1 {name=l78 lab=vss}
T {Mnd6 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 1740 0 0 0.2 0.2 {}
C {capa.sym} 2100 1800 0 0 {name=Cwb6 value=2f m=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l79 lab=plate6}
C {lab_pin.sym} 2100 1830 0 1 {name=l80 lab=vss}
T {Cwb6 2f: wire load estimate} 2140 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Cb5[31:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l81 lab=top}
C {lab_pin.sym} 0 2430 0 1 {name=l82 lab=plate5}
T {Cb5[31:0] 1.75e-6 x 1.75e-6: bit 5, 32 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=Mpb5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 440 2370 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 440 2430 0 1 {name=l84 lab=plate5}
C {lab_pin.sym} 400 2400 0 0 {name=l85 lab=drive5}
C {lab_pin.sym} 440 2400 0 1 {name=l86 lab=vref}
T {Mpb5 1.6u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=Mnb5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 860 2370 0 1 {name=l87 lab=plate5}
C {lab_pin.sym} 860 2430 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l89 lab=drive5}
C {lab_pin.sym} 860 2400 0 1 {name=l90 lab=vss}
T {Mnb5 0.8u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2400 0 0 {name=Mpd5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 2370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1280 2430 0 1 {name=l92 lab=drive5}
C {lab_pin.sym} 1240 2400 0 0 {name=l93 lab=bit[5]}
C {lab_pin.sym} 1280 2400 0 1 {name=l94 lab=vdd}
T {Mpd5 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=Mnd5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 2370 0 1 {name=l95 lab=drive5}
C {lab_pin.sym} 1700 2430 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1660 2400 0 0 {name=l97 lab=bit[5]}
C {lab_pin.sym} 1700 2400 0 1 {name=l98 lab=vss}
T {Mnd5 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 2340 0 0 0.2 0.2 {}
C {capa.sym} 2100 2400 0 0 {name=Cwb5 value=2f m=1}
C {lab_pin.sym} 2100 2370 0 1 {name=l99 lab=plate5}
C {lab_pin.sym} 2100 2430 0 1 {name=l100 lab=vss}
T {Cwb5 2f: wire load estimate} 2140 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=Cb4[15:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l101 lab=top}
C {lab_pin.sym} 0 3030 0 1 {name=l102 lab=plate4}
T {Cb4[15:0] 1.75e-6 x 1.75e-6: bit 4, 16 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3000 0 0 {name=Mpb4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 440 2970 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 440 3030 0 1 {name=l104 lab=plate4}
C {lab_pin.sym} 400 3000 0 0 {name=l105 lab=drive4}
C {lab_pin.sym} 440 3000 0 1 {name=l106 lab=vref}
T {Mpb4 0.8u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=Mnb4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 860 2970 0 1 {name=l107 lab=plate4}
C {lab_pin.sym} 860 3030 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 820 3000 0 0 {name=l109 lab=drive4}
C {lab_pin.sym} 860 3000 0 1 {name=l110 lab=vss}
T {Mnb4 0.4u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3000 0 0 {name=Mpd4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 2970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 3030 0 1 {name=l112 lab=drive4}
C {lab_pin.sym} 1240 3000 0 0 {name=l113 lab=bit[4]}
C {lab_pin.sym} 1280 3000 0 1 {name=l114 lab=vdd}
T {Mpd4 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=Mnd4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 2970 0 1 {name=l115 lab=drive4}
C {lab_pin.sym} 1700 3030 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1660 3000 0 0 {name=l117 lab=bit[4]}
C {lab_pin.sym} 1700 3000 0 1 {name=l118 lab=vss}
T {Mnd4 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 2940 0 0 0.2 0.2 {}
C {capa.sym} 2100 3000 0 0 {name=Cwb4 value=2f m=1}
C {lab_pin.sym} 2100 2970 0 1 {name=l119 lab=plate4}
C {lab_pin.sym} 2100 3030 0 1 {name=l120 lab=vss}
T {Cwb4 2f: wire load estimate} 2140 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=Cb3[7:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 1 {name=l121 lab=top}
C {lab_pin.sym} 0 3630 0 1 {name=l122 lab=plate3}
T {Cb3[7:0] 1.75e-6 x 1.75e-6: bit 3, 8 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3600 0 0 {name=Mpb3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 440 3570 0 1 {name=l123 lab=vref}
C {lab_pin.sym} 440 3630 0 1 {name=l124 lab=plate3}
C {lab_pin.sym} 400 3600 0 0 {name=l125 lab=drive3}
C {lab_pin.sym} 440 3600 0 1 {name=l126 lab=vref}
T {Mpb3 0.6u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=Mnb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 3570 0 1 {name=l127 lab=plate3}
C {lab_pin.sym} 860 3630 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l129 lab=drive3}
C {lab_pin.sym} 860 3600 0 1 {name=l130 lab=vss}
T {Mnb3 0.3u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3600 0 0 {name=Mpd3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 3570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1280 3630 0 1 {name=l132 lab=drive3}
C {lab_pin.sym} 1240 3600 0 0 {name=l133 lab=bit[3]}
C {lab_pin.sym} 1280 3600 0 1 {name=l134 lab=vdd}
T {Mpd3 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=Mnd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 3570 0 1 {name=l135 lab=drive3}
C {lab_pin.sym} 1700 3630 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1660 3600 0 0 {name=l137 lab=bit[3]}
C {lab_pin.sym} 1700 3600 0 1 {name=l138 lab=vss}
T {Mnd3 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 3540 0 0 0.2 0.2 {}
C {capa.sym} 2100 3600 0 0 {name=Cwb3 value=2f m=1}
C {lab_pin.sym} 2100 3570 0 1 {name=l139 lab=plate3}
C {lab_pin.sym} 2100 3630 0 1 {name=l140 lab=vss}
T {Cwb3 2f: wire load estimate} 2140 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4200 0 0 {name=Cb2[3:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4170 0 1 {name=l141 lab=top}
C {lab_pin.sym} 0 4230 0 1 {name=l142 lab=plate2}
T {Cb2[3:0] 1.75e-6 x 1.75e-6: bit 2, 4 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4200 0 0 {name=Mpb2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 440 4170 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 440 4230 0 1 {name=l144 lab=plate2}
C {lab_pin.sym} 400 4200 0 0 {name=l145 lab=drive2}
C {lab_pin.sym} 440 4200 0 1 {name=l146 lab=vref}
T {Mpb2 0.6u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4200 0 0 {name=Mnb2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 4170 0 1 {name=l147 lab=plate2}
C {lab_pin.sym} 860 4230 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 820 4200 0 0 {name=l149 lab=drive2}
C {lab_pin.sym} 860 4200 0 1 {name=l150 lab=vss}
T {Mnb2 0.3u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4200 0 0 {name=Mpd2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 4170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1280 4230 0 1 {name=l152 lab=drive2}
C {lab_pin.sym} 1240 4200 0 0 {name=l153 lab=bit[2]}
C {lab_pin.sym} 1280 4200 0 1 {name=l154 lab=vdd}
T {Mpd2 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4200 0 0 {name=Mnd2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 4170 0 1 {name=l155 lab=drive2}
C {lab_pin.sym} 1700 4230 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1660 4200 0 0 {name=l157 lab=bit[2]}
C {lab_pin.sym} 1700 4200 0 1 {name=l158 lab=vss}
T {Mnd2 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 4140 0 0 0.2 0.2 {}
C {capa.sym} 2100 4200 0 0 {name=Cwb2 value=2f m=1}
C {lab_pin.sym} 2100 4170 0 1 {name=l159 lab=plate2}
C {lab_pin.sym} 2100 4230 0 1 {name=l160 lab=vss}
T {Cwb2 2f: wire load estimate} 2140 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=Cb1[1:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 1 {name=l161 lab=top}
C {lab_pin.sym} 0 4830 0 1 {name=l162 lab=plate1}
T {Cb1[1:0] 1.75e-6 x 1.75e-6: bit 1, 2 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4800 0 0 {name=Mpb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 440 4770 0 1 {name=l163 lab=vref}
C {lab_pin.sym} 440 4830 0 1 {name=l164 lab=plate1}
C {lab_pin.sym} 400 4800 0 0 {name=l165 lab=drive1}
C {lab_pin.sym} 440 4800 0 1 {name=l166 lab=vref}
T {Mpb1 0.6u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4800 0 0 {name=Mnb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 4770 0 1 {name=l167 lab=plate1}
C {lab_pin.sym} 860 4830 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 820 4800 0 0 {name=l169 lab=drive1}
C {lab_pin.sym} 860 4800 0 1 {name=l170 lab=vss}
T {Mnb1 0.3u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4800 0 0 {name=Mpd1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 4770 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1280 4830 0 1 {name=l172 lab=drive1}
C {lab_pin.sym} 1240 4800 0 0 {name=l173 lab=bit[1]}
C {lab_pin.sym} 1280 4800 0 1 {name=l174 lab=vdd}
T {Mpd1 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4800 0 0 {name=Mnd1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 4770 0 1 {name=l175 lab=drive1}
C {lab_pin.sym} 1700 4830 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1660 4800 0 0 {name=l177 lab=bit[1]}
C {lab_pin.sym} 1700 4800 0 1 {name=l178 lab=vss}
T {Mnd1 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 4740 0 0 0.2 0.2 {}
C {capa.sym} 2100 4800 0 0 {name=Cwb1 value=2f m=1}
C {lab_pin.sym} 2100 4770 0 1 {name=l179 lab=plate1}
C {lab_pin.sym} 2100 4830 0 1 {name=l180 lab=vss}
T {Cwb1 2f: wire load estimate} 2140 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5400 0 0 {name=Cb0[0:0] model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5370 0 1 {name=l181 lab=top}
C {lab_pin.sym} 0 5430 0 1 {name=l182 lab=plate0}
T {Cb0[0:0] 1.75e-6 x 1.75e-6: bit 0, 1 units of 4.87 fF (4.59 area + 0.28 edge), repeated so edge and mismatch scale with weight; the largest unit within 5 pF, sigma 0.57%} 40 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5400 0 0 {name=Mpb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 440 5370 0 1 {name=l183 lab=vref}
C {lab_pin.sym} 440 5430 0 1 {name=l184 lab=plate0}
C {lab_pin.sym} 400 5400 0 0 {name=l185 lab=drive0}
C {lab_pin.sym} 440 5400 0 1 {name=l186 lab=vref}
T {Mpb0 0.6u/0.13u: plate to VREF, sized with the nmos for tau under 0.3 ns at ss 105 C} 460 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5400 0 0 {name=Mnb0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 5370 0 1 {name=l187 lab=plate0}
C {lab_pin.sym} 860 5430 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 820 5400 0 0 {name=l189 lab=drive0}
C {lab_pin.sym} 860 5400 0 1 {name=l190 lab=vss}
T {Mnb0 0.3u/0.13u: plate to VSS, about 130 Ohm at bit 9, halved per bit down to minimum} 880 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5400 0 0 {name=Mpd0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 5370 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1280 5430 0 1 {name=l192 lab=drive0}
C {lab_pin.sym} 1240 5400 0 0 {name=l193 lab=bit[0]}
C {lab_pin.sym} 1280 5400 0 1 {name=l194 lab=vdd}
T {Mpd0 0.6u/0.13u: input inverter, a tenth of the plate inverter} 1300 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5400 0 0 {name=Mnd0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 5370 0 1 {name=l195 lab=drive0}
C {lab_pin.sym} 1700 5430 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1660 5400 0 0 {name=l197 lab=bit[0]}
C {lab_pin.sym} 1700 5400 0 1 {name=l198 lab=vss}
T {Mnd0 0.3u/0.13u: input inverter, a tenth of the plate inverter} 1720 5340 0 0 0.2 0.2 {}
C {capa.sym} 2100 5400 0 0 {name=Cwb0 value=2f m=1}
C {lab_pin.sym} 2100 5370 0 1 {name=l199 lab=plate0}
C {lab_pin.sym} 2100 5430 0 1 {name=l200 lab=vss}
T {Cwb0 2f: wire load estimate} 2140 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6000 0 0 {name=Cdummy model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5970 0 1 {name=l201 lab=top}
C {lab_pin.sym} 0 6030 0 1 {name=l202 lab=vss}
T {Cdummy 1.75e-6 x 1.75e-6: dummy, one more unit with its plate at VSS} 40 5940 0 0 0.2 0.2 {}
C {capa.sym} 420 6000 0 0 {name=Cwtop value=173f m=1}
C {lab_pin.sym} 420 5970 0 1 {name=l203 lab=top}
C {lab_pin.sym} 420 6030 0 1 {name=l204 lab=vss}
T {Cwtop 173f: wire load estimate} 460 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6300 0 0 {name=Rdiv0 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6270 0 1 {name=l205 lab=vref}
C {lab_pin.sym} 0 6330 0 1 {name=l206 lab=div0}
T {Rdiv0 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 40 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 6300 0 0 {name=Rdiv1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 6270 0 1 {name=l207 lab=div0}
C {lab_pin.sym} 420 6330 0 1 {name=l208 lab=div1}
T {Rdiv1 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 460 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 6300 0 0 {name=Rdiv2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 6270 0 1 {name=l209 lab=div1}
C {lab_pin.sym} 840 6330 0 1 {name=l210 lab=div2}
T {Rdiv2 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 880 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 6300 0 0 {name=Rdiv3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 6270 0 1 {name=l211 lab=div2}
C {lab_pin.sym} 1260 6330 0 1 {name=l212 lab=div3}
T {Rdiv3 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 1300 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 6300 0 0 {name=Rdiv4 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 6270 0 1 {name=l213 lab=div3}
C {lab_pin.sym} 1680 6330 0 1 {name=l214 lab=div4}
T {Rdiv4 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 1720 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 6300 0 0 {name=Rdiv5 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 6270 0 1 {name=l215 lab=div4}
C {lab_pin.sym} 2100 6330 0 1 {name=l216 lab=div5}
T {Rdiv5 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 2140 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6600 0 0 {name=Rdiv6 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6570 0 1 {name=l217 lab=div5}
C {lab_pin.sym} 0 6630 0 1 {name=l218 lab=div6}
T {Rdiv6 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 40 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 6600 0 0 {name=Rdiv7 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 6570 0 1 {name=l219 lab=div6}
C {lab_pin.sym} 420 6630 0 1 {name=l220 lab=div7}
T {Rdiv7 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 460 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 6600 0 0 {name=Rdiv8 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 6570 0 1 {name=l221 lab=div7}
C {lab_pin.sym} 840 6630 0 1 {name=l222 lab=vcm}
T {Rdiv8 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 880 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 6600 0 0 {name=Rdiv9 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 6570 0 1 {name=l223 lab=vcm}
C {lab_pin.sym} 1260 6630 0 1 {name=l224 lab=div9}
T {Rdiv9 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 1300 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 6600 0 0 {name=Rdiv10 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 6570 0 1 {name=l225 lab=div9}
C {lab_pin.sym} 1680 6630 0 1 {name=l226 lab=div10}
T {Rdiv10 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 1720 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 6600 0 0 {name=Rdiv11 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 6570 0 1 {name=l227 lab=div10}
C {lab_pin.sym} 2100 6630 0 1 {name=l228 lab=div11}
T {Rdiv11 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 2140 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6900 0 0 {name=Rdiv12 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6870 0 1 {name=l229 lab=div11}
C {lab_pin.sym} 0 6930 0 1 {name=l230 lab=div12}
T {Rdiv12 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 40 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 6900 0 0 {name=Rdiv13 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 6870 0 1 {name=l231 lab=div12}
C {lab_pin.sym} 420 6930 0 1 {name=l232 lab=div13}
T {Rdiv13 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 460 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 6900 0 0 {name=Rdiv14 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 6870 0 1 {name=l233 lab=div13}
C {lab_pin.sym} 840 6930 0 1 {name=l234 lab=div14}
T {Rdiv14 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 880 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 6900 0 0 {name=Rdiv15 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 6870 0 1 {name=l235 lab=div14}
C {lab_pin.sym} 1260 6930 0 1 {name=l236 lab=div15}
T {Rdiv15 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 1300 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 6900 0 0 {name=Rdiv16 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 6870 0 1 {name=l237 lab=div15}
C {lab_pin.sym} 1680 6930 0 1 {name=l238 lab=div16}
T {Rdiv16 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 1720 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 6900 0 0 {name=Rdiv17 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 6870 0 1 {name=l239 lab=div16}
C {lab_pin.sym} 2100 6930 0 1 {name=l240 lab=div17}
T {Rdiv17 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 2140 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 7200 0 0 {name=Rdiv18 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7170 0 1 {name=l241 lab=div17}
C {lab_pin.sym} 0 7230 0 1 {name=l242 lab=div18}
T {Rdiv18 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 40 7140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 7200 0 0 {name=Rdiv19 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 7170 0 1 {name=l243 lab=div18}
C {lab_pin.sym} 420 7230 0 1 {name=l244 lab=vss}
T {Rdiv19 0.5e-6 x 100e-6: 51 kOhm unit, 9 above VCM and 11 below: 250 kOhm behind 4 pF looks like the top plate to the comparator kick} 460 7140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 7500 0 0 {name=Cdecap0 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 7470 0 1 {name=l245 lab=vcm}
C {lab_pin.sym} 0 7530 0 1 {name=l246 lab=vss}
T {Cdecap0 26e-6 x 26e-6: 1.0 pF decoupling, 4 pF in all for 32 uV of divider noise at 105 C} 40 7440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 7500 0 0 {name=Cdecap1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 7470 0 1 {name=l247 lab=vcm}
C {lab_pin.sym} 420 7530 0 1 {name=l248 lab=vss}
T {Cdecap1 26e-6 x 26e-6: 1.0 pF decoupling, 4 pF in all for 32 uV of divider noise at 105 C} 460 7440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 7500 0 0 {name=Cdecap2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 7470 0 1 {name=l249 lab=vcm}
C {lab_pin.sym} 840 7530 0 1 {name=l250 lab=vss}
T {Cdecap2 26e-6 x 26e-6: 1.0 pF decoupling, 4 pF in all for 32 uV of divider noise at 105 C} 880 7440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 7500 0 0 {name=Cdecap3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 7470 0 1 {name=l251 lab=vcm}
C {lab_pin.sym} 1260 7530 0 1 {name=l252 lab=vss}
T {Cdecap3 26e-6 x 26e-6: 1.0 pF decoupling, 4 pF in all for 32 uV of divider noise at 105 C} 1300 7440 0 0 0.2 0.2 {}
