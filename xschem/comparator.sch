v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by draw_schematic.tcl from comparator.draw and the device list comparator.cell; edit those, not this file.} -900 -640 0 0 0.2 0.2 {}
T {comparator   StrongARM comparator with NOR output latch} -900 -600 0 0 0.4 0.4 {}
C {iopin.sym} -720 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p2 lab=vss}
C {ipin.sym} -860 0 0 0 {name=p3 lab=inp}
C {ipin.sym} 860 0 0 0 {name=p4 lab=inn}
C {ipin.sym} -860 150 0 0 {name=p5 lab=clk}
C {opin.sym} 2130 35 0 0 {name=p6 lab=outp}
C {opin.sym} 2130 -265 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=M_tail l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.2p ad=2.2p ps=14.2u pd=14.2u hide_texts=true}
T {M_tail 10u/0.13u ng=5
pair current for a 0.3 mV
decision ahead of the flop's
setup at slow_cold, limited at
tt and ff for gm over Id} 12 124 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=M_in_p l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u hide_texts=true}
T {M_in_p 24u/0.13u ng=12
4 ns decision at 0.55 V CM, ss
-40 C, 1.08 V} -148 -60 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 1 {name=M_in_n l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16p ad=4.56p ps=33.16u pd=28.56u hide_texts=true}
T {M_in_n 24u/0.13u ng=12
matches M_in_p} 148 -60 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -200 0 1 {name=M_latch_np l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_latch_np 4u/0.13u ng=2
latch gm for regeneration} -148 -190 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -200 0 0 {name=M_latch_nn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_latch_nn 4u/0.13u ng=2
matches M_latch_np} 148 -190 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 1 {name=M_latch_pp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_latch_pp 4u/0.13u ng=2
latch gm, full swing} -150 -470 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=M_latch_pn l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_latch_pn 4u/0.13u ng=2
matches M_latch_pp} 150 -470 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -400 0 0 {name=M_reset_ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_reset_ip 2u/0.13u ng=1
precharges 97 fF in the reset
half} -688 -470 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 1 {name=M_reset_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_reset_in 2u/0.13u ng=1
matches M_reset_ip} 688 -470 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 2 1 {name=M_reset_tail l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_reset_tail 1u/0.13u ng=1
same tail state every reset,
kick returns} 365 124 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -400 0 0 {name=M_reset_rp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_reset_rp 1u/0.13u ng=1
precharge, small load} -388 -470 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 1 {name=M_reset_rn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_reset_rn 1u/0.13u ng=1
matches M_reset_rp} 388 -470 0 1 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} -500 -70 0 0 {name=C_integ_p model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
T {C_integ_p 8u x 8u
97 fF, integration time for
0.12 mV rms noise at 27 C} -485 -98 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 500 -70 0 0 {name=C_integ_n model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
T {C_integ_n 8u x 8u
97 fF, integration time for
0.12 mV rms noise at 27 C} 515 -98 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} -420 30 0 0 {name=C_kick_p model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X hide_texts=true}
T {C_kick_p 3.7u x 3.7u
21 fF, clk edge cancels most
of the kick} -405 2 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 420 30 0 0 {name=C_kick_n model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X hide_texts=true}
T {C_kick_n 3.7u x 3.7u
21 fF, clk edge cancels most
of the kick} 435 2 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -400 0 0 {name=M_inv_p_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_inv_p_p 2u/0.13u ng=1
state-free load on regen,
drives the output latch
through its wiring} 1112 -426 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -260 0 0 {name=M_inv_n_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_inv_n_p 1u/0.13u ng=1
state-free load on regen,
drives the output latch
through its wiring} 1145 -286 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -100 0 0 {name=M_inv_p_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_inv_p_n 2u/0.13u ng=1
state-free load on regen,
drives the output latch
through its wiring} 1145 -126 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 40 0 0 {name=M_inv_n_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_inv_n_n 1u/0.13u ng=1
state-free load on regen,
drives the output latch
through its wiring} 1145 14 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M_sr_pa_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_sr_pa_p 4u/0.13u ng=2
series pull-up} 1625 -126 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -20 0 1 {name=M_sr_pb_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_sr_pb_p 4u/0.13u ng=2
series pull-up into dec's 22
fF of drawn wiring and buffer} 1670 -46 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 90 0 0 {name=M_sr_na_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_sr_na_p 2u/0.13u ng=1
clear path} 1625 64 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 90 0 0 {name=M_sr_nb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_sr_nb_p 2u/0.13u ng=1
hold path} 1865 64 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -400 0 0 {name=M_sr_pa_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_sr_pa_n 4u/0.13u ng=2
series pull-up} 1592 -426 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 1 {name=M_sr_pb_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {M_sr_pb_n 4u/0.13u ng=2
matches M_sr_pb_p} 1670 -346 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -210 0 0 {name=M_sr_na_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_sr_na_n 2u/0.13u ng=1
clear path} 1625 -236 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -210 0 0 {name=M_sr_nb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {M_sr_nb_n 2u/0.13u ng=1
hold path} 1865 -236 0 0 0.17 0.17 {}
C {lab_wire.sym} -100 80 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 280 150 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 320 180 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -200 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -420 60 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 60 0 0 {name=l7 lab=clk}
C {lab_wire.sym} -560 -100 0 0 {name=l8 lab=integ_p}
C {lab_wire.sym} 560 -100 0 1 {name=l9 lab=integ_n}
C {lab_pin.sym} -500 -40 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 500 -40 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -440 -400 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 440 -400 0 1 {name=l13 lab=clk}
C {lab_pin.sym} -740 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 740 -400 0 1 {name=l15 lab=clk}
C {lab_pin.sym} -200 -200 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 200 -200 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 80 -320 0 0 {name=l18 lab=regen_p}
C {lab_wire.sym} 260 -240 0 1 {name=l19 lab=regen_n}
C {lab_pin.sym} 1100 -130 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1100 -230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1100 70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1580 -130 0 1 {name=l23 lab=vdd}
C {lab_wire.sym} 1580 -360 0 1 {name=l24 lab=sr_mid_n}
C {lab_wire.sym} 1580 -60 0 1 {name=l25 lab=sr_mid_p}
C {lab_pin.sym} 1580 -320 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1580 -20 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1620 -320 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 1780 -210 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1620 -20 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 1780 90 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1580 -180 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1820 -180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l35 lab=vss}
C {lab_wire.sym} 1220 -330 0 0 {name=l36 lab=set_p}
C {lab_wire.sym} 1220 -30 0 0 {name=l37 lab=set_n}
N -200 30 -200 80 {lab=tail}
N -200 80 200 80 {lab=tail}
N 200 80 200 30 {lab=tail}
N 0 80 0 120 {lab=tail}
N 200 80 320 80 {lab=tail}
N 320 80 320 120 {lab=tail}
N 0 180 0 240 {lab=vss}
N 0 150 0 180 {lab=vss}
N 320 150 320 180 {lab=vdd}
N -860 0 -240 0 {lab=inp}
N 860 0 240 0 {lab=inn}
N -200 -170 -200 -30 {lab=integ_p}
N -200 -100 -700 -100 {lab=integ_p}
N 200 -170 200 -30 {lab=integ_n}
N 200 -100 700 -100 {lab=integ_n}
N -720 -480 1580 -480 {lab=vdd}
N -200 -430 -200 -480 {lab=vdd}
N -200 -400 -200 -430 {lab=vdd}
N 200 -430 200 -480 {lab=vdd}
N 200 -400 200 -430 {lab=vdd}
N -400 -430 -400 -480 {lab=vdd}
N -400 -400 -400 -430 {lab=vdd}
N 400 -430 400 -480 {lab=vdd}
N 400 -400 400 -430 {lab=vdd}
N -700 -430 -700 -480 {lab=vdd}
N -700 -400 -700 -430 {lab=vdd}
N 700 -430 700 -480 {lab=vdd}
N 700 -400 700 -430 {lab=vdd}
N -200 -370 -200 -230 {lab=regen_p}
N -400 -370 -200 -370 {lab=regen_p}
N 200 -370 200 -230 {lab=regen_n}
N 400 -370 200 -370 {lab=regen_n}
N -700 -370 -700 -100 {lab=integ_p}
N 700 -370 700 -100 {lab=integ_n}
N -160 -400 -160 -200 {lab=regen_n}
N 160 -400 160 -200 {lab=regen_p}
N -200 -320 160 -320 {lab=regen_p}
N 200 -280 -160 -280 {lab=regen_n}
N 160 -320 1060 -320 {lab=regen_p}
N 1060 -400 1060 -260 {lab=regen_p}
N 200 -240 1020 -240 {lab=regen_n}
N 1020 -240 1020 -30 {lab=regen_n}
N 1020 -30 1060 -30 {lab=regen_n}
N 1060 -100 1060 40 {lab=regen_n}
N 1100 -430 1100 -480 {lab=vdd}
N 1100 -400 1100 -430 {lab=vdd}
N 1100 -100 1100 -130 {lab=vdd}
N 1100 -370 1100 -290 {lab=set_p}
N 1100 -70 1100 10 {lab=set_n}
N 1100 -260 1100 -230 {lab=vss}
N 1100 40 1100 70 {lab=vss}
N 1580 -430 1580 -480 {lab=vdd}
N 1580 -400 1580 -430 {lab=vdd}
N 1580 -100 1580 -130 {lab=vdd}
N 1580 -370 1580 -350 {lab=sr_mid_n}
N 1580 -70 1580 -50 {lab=sr_mid_p}
N 1580 -210 1580 -180 {lab=vss}
N 1820 -210 1820 -180 {lab=vss}
N 1580 90 1580 120 {lab=vss}
N 1820 90 1820 120 {lab=vss}
N 1100 -330 1520 -330 {lab=set_p}
N 1540 -400 1520 -400 {lab=set_p}
N 1520 -400 1520 -210 {lab=set_p}
N 1520 -210 1540 -210 {lab=set_p}
N 1100 -30 1520 -30 {lab=set_n}
N 1540 -100 1520 -100 {lab=set_n}
N 1520 -100 1520 90 {lab=set_n}
N 1520 90 1540 90 {lab=set_n}
N 1580 -290 1580 -240 {lab=outn}
N 1580 -265 1820 -265 {lab=outn}
N 1820 -265 1820 -240 {lab=outn}
N 1820 -265 2130 -265 {lab=outn}
N 1580 10 1580 60 {lab=outp}
N 1580 35 1820 35 {lab=outp}
N 1820 35 1820 60 {lab=outp}
N 1820 35 2130 35 {lab=outp}
N -860 150 -40 150 {lab=clk}
