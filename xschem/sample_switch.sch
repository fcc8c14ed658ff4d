v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by draw_schematic.tcl from sample_switch.draw and the device list sample_switch.cell; edit those, not this file.} 60 -60 0 0 0.2 0.2 {}
T {sample_switch   hv transmission gate with charge dummy} 60 -20 0 0 0.4 0.4 {}
C {iopin.sym} 500 320 0 0 {name=p1 lab=vddh}
C {iopin.sym} 500 560 0 0 {name=p2 lab=vss}
C {iopin.sym} 100 260 0 0 {name=p3 lab=a}
C {iopin.sym} 720 140 0 0 {name=p4 lab=b}
C {ipin.sym} 100 200 0 0 {name=p5 lab=on}
C {ipin.sym} 480 200 0 1 {name=p6 lab=onb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 2 1 {name=M_pass_n l=0.45u w=30.8u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.512p ad=6.512p ps=38.16u pd=38.16u hide_texts=true}
T {M_pass_n 30.8u/0.45u ng=7
Ron under 120 Ohm at 1.0 V
with the drawn straps, Ron Ct
near 0.5 ns at 105 C; the
dummy's 4.4 um fingers} 265 174 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 1 {name=M_pass_p l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u hide_texts=true}
T {M_pass_p 8u/0.45u ng=2
off below 1.0 V at ss -40 C,
helps up to 1.32 V} 335 174 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 380 0 0 {name=M_delay_p l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u hide_texts=true}
T {M_delay_p 1.5u/0.45u ng=1
dummy gate lags on} 512 354 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 500 0 0 {name=M_delay_n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true}
T {M_delay_n 0.6u/0.45u ng=1
dummy gate lags on} 512 474 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M_dummy_n l=0.45u w=17.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.664p ad=3.344p ps=28.52u pd=19.12u hide_texts=true}
T {M_dummy_n 17.6u/0.45u ng=4
pedestal +0.6 mV at 0.55 V and
typical, which cancels the
driver and comparator offsets} 665 174 0 0 0.17 0.17 {}
C {lab_pin.sym} 220 200 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l2 lab=vddh}
C {lab_pin.sym} 620 200 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 400 440 0 0 {name=l4 lab=on}
C {lab_wire.sym} 560 320 0 1 {name=l5 lab=dummy_gate}
N 220 230 220 260 {lab=a}
N 220 260 380 260 {lab=a}
N 380 260 380 230 {lab=a}
N 220 260 100 260 {lab=a}
N 220 170 220 140 {lab=b}
N 220 140 380 140 {lab=b}
N 380 140 380 170 {lab=b}
N 380 140 720 140 {lab=b}
N 100 200 180 200 {lab=on}
N 420 200 480 200 {lab=onb}
N 620 170 620 140 {lab=b}
N 620 230 660 230 {lab=b}
N 660 230 660 140 {lab=b}
N 500 380 500 350 {lab=vddh}
N 500 500 500 530 {lab=vss}
N 500 350 500 320 {lab=vddh}
N 500 530 500 560 {lab=vss}
N 460 380 460 500 {lab=on}
N 460 440 400 440 {lab=on}
N 500 410 500 470 {lab=dummy_gate}
N 500 440 560 440 {lab=dummy_gate}
N 560 440 560 200 {lab=dummy_gate}
N 560 200 580 200 {lab=dummy_gate}
