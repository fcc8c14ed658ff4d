v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by gen_schematic.tcl from level_shifter.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}
T {level_shifter   cross-coupled VDD to VDDH level shifter} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -350 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -320 0 0 {name=p2 lab=vddh}
C {iopin.sym} -380 -290 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=in}
C {opin.sym} -380 -230 0 0 {name=p5 lab=out}
C {opin.sym} -380 -200 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M_inv_p 1u/0.13u: complement of in on vdd} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {M_inv_n 0.5u/0.13u: complement of in on vdd} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M_pull_a l=0.45u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.77p ad=3.42p ps=29.12u pd=19.52u}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=node_a}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {M_pull_a 18u/0.45u: 3.5x load current at 1.08 V gate and 3.6 V, ss -40 C} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M_pull_b l=0.45u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.77p ad=3.42p ps=29.12u pd=19.52u}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=node_b}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=in_b}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {M_pull_b 18u/0.45u: matches M_pull_a} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M_load_a l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vddh}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=node_a}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=node_b}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vddh}
T {M_load_a 1u/0.7u: loses to the pull-down at 3.6 V, lifts node_a within 2 ns at slow_hot} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M_load_b l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vddh}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=node_b}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=node_a}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vddh}
T {M_load_b 1u/0.7u: matches M_load_a} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M_buf_p_out l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vddh}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=node_a}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vddh}
T {M_buf_p_out 1.5u/0.45u: turns the pass NMOS on within 1 ns at slow_hot} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=M_buf_n_out l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 440 270 0 1 {name=l29 lab=out}
C {lab_pin.sym} 440 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l31 lab=node_a}
C {lab_pin.sym} 440 300 0 1 {name=l32 lab=vss}
T {M_buf_n_out 3u/0.45u: turns the pass NMOS off, the slowest edge at slow_hot} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=M_buf_p_outb l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 860 270 0 1 {name=l33 lab=vddh}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=outb}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=node_b}
C {lab_pin.sym} 860 300 0 1 {name=l36 lab=vddh}
T {M_buf_p_outb 1.5u/0.45u: matches M_buf_p_out, one ring} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=M_buf_n_outb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1280 270 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 1280 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1240 300 0 0 {name=l39 lab=node_b}
C {lab_pin.sym} 1280 300 0 1 {name=l40 lab=vss}
T {M_buf_n_outb 3u/0.45u: matches M_buf_n_out, one ring} 1300 240 0 0 0.2 0.2 {}
