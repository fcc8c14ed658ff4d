v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by gen_schematic.tcl from bias.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}
T {bias   constant-gm beta multiplier with start-up} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -350 0 0 {name=p1 lab=vddh}
C {iopin.sym} -380 -320 0 0 {name=p2 lab=vss}
C {opin.sym} -380 -290 0 0 {name=p3 lab=pbias}
C {opin.sym} -380 -260 0 0 {name=p4 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vddh}
T {MP1 20u/2u: pbias reference, 16 uA at 0.8 uA/um (gm/Id 5.5)} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MP2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 440 270 0 1 {name=l5 lab=vddh}
C {lab_pin.sym} 440 330 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 400 300 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 440 300 0 1 {name=l8 lab=vddh}
T {MP2 20u/2u: mirror of MP1 into MN1} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MN2 l=1u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.64p ad=18.24p ps=117.2u pd=100.6u}
C {lab_pin.sym} 860 270 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 860 330 0 1 {name=l10 lab=sr}
C {lab_pin.sym} 820 300 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 860 300 0 1 {name=l12 lab=vss}
T {MN2 96u/1u: 2.4 units of MN1, weak inversion, 8 um fingers} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MN1 l=1u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1280 270 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 1280 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 300 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 1280 300 0 1 {name=l16 lab=vss}
T {MN1 40u/1u: unit diode of the beta multiplier, 8 um fingers} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 300 0 0 {name=R1 w=1e-6 l=420e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 1 {name=l17 lab=sr}
C {lab_pin.sym} 1680 330 0 1 {name=l18 lab=vss}
T {R1 1e-6 x 420e-6: 2.9 kOhm at 27 C, sets gm of MN1} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP3 l=2u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=vddh}
C {lab_pin.sym} 20 630 0 1 {name=l20 lab=nbias}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 20 600 0 1 {name=l22 lab=vddh}
T {MP3 5u/2u: a quarter of MP1, 4.2 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MN3 l=2u w=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.475p ps=6.36u pd=3.26u}
C {lab_pin.sym} 440 570 0 1 {name=l23 lab=nbias}
C {lab_pin.sym} 440 630 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 400 600 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 440 600 0 1 {name=l26 lab=vss}
T {MN3 2.5u/2u: nbias reference, 1.67 uA/um (gm/Id 7) for low sink noise} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MS1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=vddh}
C {lab_pin.sym} 20 930 0 1 {name=l28 lab=su}
C {lab_pin.sym} -20 900 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l30 lab=vddh}
T {MS1 0.5u/40u: weak pull-up, 1.1 uA} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MS2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 440 870 0 1 {name=l31 lab=su}
C {lab_pin.sym} 440 930 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 440 900 0 1 {name=l34 lab=vss}
T {MS2 8u/0.45u: releases start-up once n1 is up} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 870 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 860 930 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 820 900 0 0 {name=l37 lab=su}
C {lab_pin.sym} 860 900 0 1 {name=l38 lab=vss}
T {MS3 2u/0.45u: injects current from pbias into n1} 880 840 0 0 0.2 0.2 {}
T {Mirror references at typical: pbias is the gate of MP1 (L = 2 um), 16.1 uA in 20 um = 0.81 uA/um. nbias is the gate of MN3 (L = 2 um), 4.2 uA in 2.5 um = 1.67 uA/um. Driver sources and sinks use L = 2 um at these densities, so their currents follow MP1.} 0 1200 0 0 0.2 0.2 {}
