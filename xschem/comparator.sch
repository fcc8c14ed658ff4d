v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by gen_schematic.tcl from comparator.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}
T {comparator   StrongARM comparator with NOR output latch} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -350 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -290 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=inn}
C {ipin.sym} -380 -230 0 0 {name=p5 lab=clk}
C {opin.sym} -380 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -380 -170 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_tail l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M_tail 6u/0.13u: limits pair current at tt and ff, raises gm over Id} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M_in_p l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=integ_p}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {M_in_p 24u/0.13u: 4 ns decision at 0.55 V CM, ss -40 C, 1.08 V} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M_in_n l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=integ_n}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {M_in_n 24u/0.13u: matches M_in_p} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M_latch_np l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=regen_p}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=integ_p}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=regen_n}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {M_latch_np 4u/0.13u: latch gm for regeneration} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M_latch_nn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=regen_n}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=integ_n}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=regen_p}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {M_latch_nn 4u/0.13u: matches M_latch_np} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M_latch_pp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=regen_p}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=regen_n}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {M_latch_pp 4u/0.13u: latch gm, full swing} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M_latch_pn l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=regen_n}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=regen_p}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {M_latch_pn 4u/0.13u: matches M_latch_pp} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M_reset_ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 330 0 1 {name=l30 lab=integ_p}
C {lab_pin.sym} 400 300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 440 300 0 1 {name=l32 lab=vdd}
T {M_reset_ip 2u/0.13u: precharges 97 fF in the reset half} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M_reset_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=integ_n}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 860 300 0 1 {name=l36 lab=vdd}
T {M_reset_in 2u/0.13u: matches M_reset_ip} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=M_reset_tail l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 330 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 1240 300 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 1280 300 0 1 {name=l40 lab=vdd}
T {M_reset_tail 1u/0.13u: same tail state every reset, kick returns} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=M_reset_rp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1700 330 0 1 {name=l42 lab=regen_p}
C {lab_pin.sym} 1660 300 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1700 300 0 1 {name=l44 lab=vdd}
T {M_reset_rp 1u/0.13u: precharge, small load} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M_reset_rn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l46 lab=regen_n}
C {lab_pin.sym} 2080 300 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 2120 300 0 1 {name=l48 lab=vdd}
T {M_reset_rn 1u/0.13u: matches M_reset_rp} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C_integ_p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l49 lab=integ_p}
C {lab_pin.sym} 0 630 0 1 {name=l50 lab=vss}
T {C_integ_p 8u x 8u: 97 fF, integration time for 0.12 mV rms noise at 27 C} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=C_integ_n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=integ_n}
C {lab_pin.sym} 420 630 0 1 {name=l52 lab=vss}
T {C_integ_n 8u x 8u: 97 fF, integration time for 0.12 mV rms noise at 27 C} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=C_kick_p model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 840 630 0 1 {name=l54 lab=clk}
T {C_kick_p 3.7u x 3.7u: 21 fF, clk edge cancels most of the kick} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=C_kick_n model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 1260 630 0 1 {name=l56 lab=clk}
T {C_kick_n 3.7u x 3.7u: 21 fF, clk edge cancels most of the kick} 1300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=M_inv_p_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1700 630 0 1 {name=l58 lab=set_p}
C {lab_pin.sym} 1660 600 0 0 {name=l59 lab=regen_p}
C {lab_pin.sym} 1700 600 0 1 {name=l60 lab=vdd}
T {M_inv_p_p 1u/0.13u: light, state-free load on regen} 1720 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M_inv_n_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 570 0 1 {name=l61 lab=set_p}
C {lab_pin.sym} 2120 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l63 lab=regen_p}
C {lab_pin.sym} 2120 600 0 1 {name=l64 lab=vss}
T {M_inv_n_p 0.5u/0.13u: light, state-free load on regen} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M_inv_p_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l66 lab=set_n}
C {lab_pin.sym} -20 900 0 0 {name=l67 lab=regen_n}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=vdd}
T {M_inv_p_n 1u/0.13u: light, state-free load on regen} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=M_inv_n_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 870 0 1 {name=l69 lab=set_n}
C {lab_pin.sym} 440 930 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l71 lab=regen_n}
C {lab_pin.sym} 440 900 0 1 {name=l72 lab=vss}
T {M_inv_n_n 0.5u/0.13u: light, state-free load on regen} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=M_sr_pa_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 870 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 930 0 1 {name=l74 lab=sr_mid_p}
C {lab_pin.sym} 820 900 0 0 {name=l75 lab=set_n}
C {lab_pin.sym} 860 900 0 1 {name=l76 lab=vdd}
T {M_sr_pa_p 2u/0.13u: series pull-up} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=M_sr_pb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 870 0 1 {name=l77 lab=sr_mid_p}
C {lab_pin.sym} 1280 930 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 1240 900 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1280 900 0 1 {name=l80 lab=vdd}
T {M_sr_pb_p 2u/0.13u: series pull-up, 5 fF load} 1300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M_sr_na_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 870 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1700 930 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=l83 lab=set_n}
C {lab_pin.sym} 1700 900 0 1 {name=l84 lab=vss}
T {M_sr_na_p 1u/0.13u: clear path} 1720 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M_sr_nb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 870 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 2120 930 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 2120 900 0 1 {name=l88 lab=vss}
T {M_sr_nb_p 1u/0.13u: hold path} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M_sr_pa_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l90 lab=sr_mid_n}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=set_p}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
T {M_sr_pa_n 2u/0.13u: series pull-up} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=M_sr_pb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 1170 0 1 {name=l93 lab=sr_mid_n}
C {lab_pin.sym} 440 1230 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 400 1200 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 440 1200 0 1 {name=l96 lab=vdd}
T {M_sr_pb_n 2u/0.13u: series pull-up, 5 fF load} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M_sr_na_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 1170 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 860 1230 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l99 lab=set_p}
C {lab_pin.sym} 860 1200 0 1 {name=l100 lab=vss}
T {M_sr_na_n 1u/0.13u: clear path} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=M_sr_nb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 1170 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 1280 1230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1240 1200 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 1280 1200 0 1 {name=l104 lab=vss}
T {M_sr_nb_n 1u/0.13u: hold path} 1300 1140 0 0 0.2 0.2 {}
C {capa.sym} 1680 1200 0 0 {name=Cw_integ_p value=2f m=1}
C {lab_pin.sym} 1680 1170 0 1 {name=l105 lab=integ_p}
C {lab_pin.sym} 1680 1230 0 1 {name=l106 lab=vss}
T {Cw_integ_p 2f: wire load estimate} 1720 1140 0 0 0.2 0.2 {}
C {capa.sym} 2100 1200 0 0 {name=Cw_integ_n value=2f m=1}
C {lab_pin.sym} 2100 1170 0 1 {name=l107 lab=integ_n}
C {lab_pin.sym} 2100 1230 0 1 {name=l108 lab=vss}
T {Cw_integ_n 2f: wire load estimate} 2140 1140 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw_regen_p value=1f m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l109 lab=regen_p}
C {lab_pin.sym} 0 1530 0 1 {name=l110 lab=vss}
T {Cw_regen_p 1f: wire load estimate} 40 1440 0 0 0.2 0.2 {}
C {capa.sym} 420 1500 0 0 {name=Cw_regen_n value=1f m=1}
C {lab_pin.sym} 420 1470 0 1 {name=l111 lab=regen_n}
C {lab_pin.sym} 420 1530 0 1 {name=l112 lab=vss}
T {Cw_regen_n 1f: wire load estimate} 460 1440 0 0 0.2 0.2 {}
C {capa.sym} 840 1500 0 0 {name=Cw_set_p value=1f m=1}
C {lab_pin.sym} 840 1470 0 1 {name=l113 lab=set_p}
C {lab_pin.sym} 840 1530 0 1 {name=l114 lab=vss}
T {Cw_set_p 1f: wire load estimate} 880 1440 0 0 0.2 0.2 {}
C {capa.sym} 1260 1500 0 0 {name=Cw_set_n value=1f m=1}
C {lab_pin.sym} 1260 1470 0 1 {name=l115 lab=set_n}
C {lab_pin.sym} 1260 1530 0 1 {name=l116 lab=vss}
T {Cw_set_n 1f: wire load estimate} 1300 1440 0 0 0.2 0.2 {}
C {capa.sym} 1680 1500 0 0 {name=Cw_outp value=2f m=1}
C {lab_pin.sym} 1680 1470 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 1680 1530 0 1 {name=l118 lab=vss}
T {Cw_outp 2f: wire load estimate} 1720 1440 0 0 0.2 0.2 {}
C {capa.sym} 2100 1500 0 0 {name=Cw_outn value=2f m=1}
C {lab_pin.sym} 2100 1470 0 1 {name=l119 lab=outn}
C {lab_pin.sym} 2100 1530 0 1 {name=l120 lab=vss}
T {Cw_outn 2f: wire load estimate} 2140 1440 0 0 0.2 0.2 {}
