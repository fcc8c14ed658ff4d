v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by draw_schematic.tcl from level_shifter.draw and the device list level_shifter.cell; edit those, not this file.} -100 -120 0 0 0.2 0.2 {}
T {level_shifter   cross-coupled VDD to VDDH level shifter} -100 -80 0 0 0.4 0.4 {}
C {iopin.sym} -100 40 0 1 {name=p1 lab=vdd}
C {iopin.sym} 980 60 0 0 {name=p2 lab=vddh}
C {iopin.sym} 20 420 0 1 {name=p3 lab=vss}
C {ipin.sym} -100 160 0 0 {name=p4 lab=in}
C {opin.sym} 1060 245 0 0 {name=p5 lab=out}
C {opin.sym} 860 245 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_inv_p 1u/0.13u ng=1
complement of in on vdd} 32 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
T {M_inv_n 0.5u/0.13u ng=1
complement of in on vdd} 32 194 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 330 0 0 {name=M_pull_a l=0.45u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.77p ad=3.42p ps=29.12u pd=19.52u hide_texts=true}
T {M_pull_a 18u/0.45u ng=4
3.5x load current at 1.08 V
gate and 3.6 V, ss -40 C} 332 304 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 330 0 1 {name=M_pull_b l=0.45u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.77p ad=3.42p ps=29.12u pd=19.52u hide_texts=true}
T {M_pull_b 18u/0.45u ng=4
matches M_pull_a} 528 304 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 160 0 0 {name=M_load_a l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_load_a 1u/0.7u ng=1
loses to the pull-down at 3.6
V, lifts node_a within 2 ns at
slow_hot} 332 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 160 0 1 {name=M_load_b l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {M_load_b 1u/0.7u ng=1
matches M_load_a} 528 134 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 160 0 0 {name=M_buf_p_out l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u hide_texts=true}
T {M_buf_p_out 1.5u/0.45u ng=1
turns the pass NMOS on within
1 ns at slow_hot} 992 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 330 0 0 {name=M_buf_n_out l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true}
T {M_buf_n_out 3u/0.45u ng=1
turns the pass NMOS off, the
slowest edge at slow_hot} 992 304 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 160 0 0 {name=M_buf_p_outb l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u hide_texts=true}
T {M_buf_p_outb 1.5u/0.45u ng=1
matches M_buf_p_out, one ring} 792 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 330 0 0 {name=M_buf_n_outb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true}
T {M_buf_n_outb 3u/0.45u ng=1
matches M_buf_n_out, one ring} 792 304 0 0 0.17 0.17 {}
C {lab_wire.sym} 100 160 0 1 {name=l1 lab=in_b}
C {lab_wire.sym} 420 250 0 0 {name=l2 lab=node_a}
C {lab_wire.sym} 440 270 0 0 {name=l3 lab=node_b}
C {lab_wire.sym} 220 330 0 0 {name=l4 lab=in}
C {lab_wire.sym} 640 330 0 1 {name=l5 lab=in_b}
C {lab_wire.sym} 940 250 0 0 {name=l6 lab=node_a}
N 20 100 20 70 {lab=vdd}
N 20 220 20 250 {lab=vss}
N 20 70 20 40 {lab=vdd}
N 20 40 -100 40 {lab=vdd}
N -20 100 -20 220 {lab=in}
N -100 160 -20 160 {lab=in}
N 20 130 20 190 {lab=in_b}
N 20 160 100 160 {lab=in_b}
N 20 250 20 420 {lab=vss}
N 320 130 320 60 {lab=vddh}
N 320 160 320 130 {lab=vddh}
N 540 130 540 60 {lab=vddh}
N 540 160 540 130 {lab=vddh}
N 320 360 320 420 {lab=vss}
N 320 330 320 360 {lab=vss}
N 540 360 540 420 {lab=vss}
N 540 330 540 360 {lab=vss}
N 320 190 320 300 {lab=node_a}
N 540 190 540 300 {lab=node_b}
N 320 250 620 250 {lab=node_a}
N 620 250 620 160 {lab=node_a}
N 620 160 580 160 {lab=node_a}
N 540 270 240 270 {lab=node_b}
N 240 270 240 160 {lab=node_b}
N 240 160 280 160 {lab=node_b}
N 280 330 220 330 {lab=in}
N 580 330 640 330 {lab=in_b}
N 780 130 780 60 {lab=vddh}
N 780 160 780 130 {lab=vddh}
N 980 130 980 60 {lab=vddh}
N 980 160 980 130 {lab=vddh}
N 780 360 780 420 {lab=vss}
N 780 330 780 360 {lab=vss}
N 980 360 980 420 {lab=vss}
N 980 330 980 360 {lab=vss}
N 740 160 740 330 {lab=node_b}
N 540 290 740 290 {lab=node_b}
N 940 160 940 330 {lab=node_a}
N 780 190 780 300 {lab=outb}
N 780 245 860 245 {lab=outb}
N 980 190 980 300 {lab=out}
N 980 245 1060 245 {lab=out}
N 320 60 980 60 {lab=vddh}
N 20 420 980 420 {lab=vss}
