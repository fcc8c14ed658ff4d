v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by gen_schematic.tcl from sample_switch.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}
T {sample_switch   hv transmission gate with charge dummy} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -350 0 0 {name=p1 lab=vddh}
C {iopin.sym} -380 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -290 0 0 {name=p3 lab=a}
C {iopin.sym} -380 -260 0 0 {name=p4 lab=b}
C {ipin.sym} -380 -230 0 0 {name=p5 lab=on}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=onb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M_pass_n l=0.45u w=30.8u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.512p ad=6.512p ps=38.16u pd=38.16u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M_pass_n 30.8u/0.45u: Ron under 120 Ohm at 1.0 V with the drawn straps, Ron Ct near 0.5 ns at 105 C; the dummy's 4.4 um fingers} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M_pass_p l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=a}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=onb}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vddh}
T {M_pass_p 8u/0.45u: off below 1.0 V at ss -40 C, helps up to 1.32 V} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M_delay_p l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vddh}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=dummy_gate}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=on}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vddh}
T {M_delay_p 1.5u/0.45u: dummy gate lags on} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M_delay_n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=dummy_gate}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=on}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {M_delay_n 0.6u/0.45u: dummy gate lags on} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M_dummy_n l=0.45u w=17.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.664p ad=3.344p ps=28.52u pd=19.12u}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=b}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=dummy_gate}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {M_dummy_n 17.6u/0.45u: pedestal +0.6 mV at 0.55 V and typical, which cancels the driver and comparator offsets} 1720 -60 0 0 0.2 0.2 {}
