v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by draw_schematic.tcl from driver.draw and the device list driver.cell; edit those, not this file.} -4950 -280 0 0 0.2 0.2 {}
T {driver   unity-gain Miller driver with triode Rz and trim} -4950 -240 0 0 0.4 0.4 {}
T {PMOS sources at L = 2 um mirror bias MP1 (0.81 uA/um), sinks at L = 2 um mirror bias MN3 (1.67
uA/um).} 400 960 0 0 0.2 0.2 {}
T {Sizing at typical: gm6 = 8.9 mS, CL = 5.0 pF array + 0.32 pF top plate + 0.8 pF own and inn = 6.1
pF, Cc = 1.74 pF. (CL + Cc)/(gm6 Cc) = 0.51 kOhm cancels p2 only for C1 = 0, and C1 (mostly Cgs6)
moves p2 down, so Rz is set to 0.85 kOhm (Rz gm6 = 7.6) by the loop and the full-range settle runs:
a larger Rz leaves a slow doublet in falling steps, a smaller one rings in rising steps. Replica
ratio M6:M11 = M7:M10R = 50. Slewing is set by the tail through Cc plus M6's Cgd, and by M7 through
CL plus Cc; the sinks carry the tail and the trim current together.} 400 1020 0 0 0.2 0.2 {}
T {Cascode gate: vcn = rb + 0.38 VGS12, with rb an M6 replica at the level of o1. The fold nodes then
move with o1, which bounds M4B's drain, while staying above the sinks' Vdsat. At ff and 105 C these
two bounds lie about 90 mV apart and the fold nodes sit near the middle; a vcn that held still over
temperature put M4B in triode there.} 400 1160 0 0 0.2 0.2 {}
C {iopin.sym} -4950 0 0 1 {name=p1 lab=vddh}
C {iopin.sym} -4950 880 0 1 {name=p2 lab=vss}
C {ipin.sym} -4570 60 0 0 {name=p3 lab=vref}
C {ipin.sym} 440 220 0 1 {name=p4 lab=inp}
C {ipin.sym} -120 220 0 0 {name=p5 lab=inn}
C {opin.sym} 1950 260 0 0 {name=p6 lab=out}
C {ipin.sym} -4900 200 0 0 {name=p7 lab=pbias}
C {ipin.sym} -4900 700 0 0 {name=p8 lab=nbias}
C {ipin.sym} -4750 420 0 0 {name=p9 lab=trim_h[4:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 100 0 0 {name=M5 l=2u w=165.3u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=34.51p ad=31.41p ps=192.6u pd=171.4u hide_texts=true}
T {M5 165.3u/2u ng=16
tail 124 uA at 27 C, 92 uA at
slow_hot: slews the top plate
at 45 V/us there through Cc
and M6's Cgd} 212 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 220 0 1 {name=M1 l=0.45u w=140u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=27.02p ad=26.6p ps=181.4u pd=178u hide_texts=true}
T {M1 140u/0.45u ng=100
62 uA at 0.44 uA/um, gm/Id
13.7, gm1 0.85 mS; a low gm/Id
buys slew per unity gain and a
small tail node} 388 194 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 220 0 0 {name=M2 l=0.45u w=140u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=27.02p ad=26.6p ps=181.4u pd=178u hide_texts=true}
T {M2 140u/0.45u ng=100
matched to M1} 12 194 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 1 {name=M8A l=0.6u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1p ad=2.85p ps=31.36u pd=15.76u hide_texts=true}
T {M8A 15u/0.6u ng=2
load 50 uA at 3.3 uA/um, low
gm for noise, small gate C for
the mirror pole} 688 74 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 100 0 0 {name=M8B l=0.6u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1p ad=2.85p ps=31.36u pd=15.76u hide_texts=true}
T {M8B 15u/0.6u ng=2
matched to M8A} 1212 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 1 {name=M9A l=0.45u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.95p ad=5.7p ps=47.12u pd=31.52u hide_texts=true}
T {M9A 30u/0.45u ng=4
PMOS cascode} 655 194 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 220 0 0 {name=M9B l=0.45u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.95p ad=5.7p ps=47.12u pd=31.52u hide_texts=true}
T {M9B 30u/0.45u ng=4
PMOS cascode} 1245 194 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 700 360 0 0 {name=RC w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RC 1e-6 x 23e-6
self-bias drop 0.4 V at 75 uA,
above M8 Vdsat and below Vth;
a small RC keeps za's swing in
slewing short} 685 332 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 1 {name=M4A l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22p ad=19p ps=124.4u pd=103.8u hide_texts=true}
T {M4A 100u/0.6u ng=10
NMOS cascode, gm/Id 15 for o1
headroom} 655 494 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 520 0 0 {name=M4B l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22p ad=19p ps=124.4u pd=103.8u hide_texts=true}
T {M4B 100u/0.6u ng=10
NMOS cascode} 1245 494 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 760 0 1 {name=M3A l=2u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=25.48p ad=21.28p ps=143.6u pd=115u hide_texts=true}
T {M3A 112u/2u ng=8
sink 160 uA, above the whole
tail plus the whole trim
current, so no fold node
starves in slewing} 688 734 0 1 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 760 0 0 {name=M3B l=2u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=25.48p ad=21.28p ps=143.6u pd=115u hide_texts=true}
T {M3B 112u/2u ng=8
matched to M3A} 1212 734 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 470 0 0 {name=M13 l=2u w=24.8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.572p ad=4.712p ps=39.32u pd=26.32u hide_texts=true}
T {M13 24.8u/2u ng=4
18.6 uA at 27 C, 7.2 uA in M12
and 11.4 uA in RVT and RVB;
vcn sees about 33 kOhm, as it
did behind the single diode} 1365 444 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 580 0 0 {name=M12 l=2u w=1.07u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3638p ad=0.3638p ps=2.82u pd=2.82u hide_texts=true}
T {M12 1.07u/2u ng=1
long diode across the divider,
1.22 to 1.36 V over the
corners} 1365 554 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=RVT w=0.5e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RVT 0.5e-6 x 135e-6
five 27 um bars in series} 1615 532 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 1600 660 0 0 {name=RVB w=0.5e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RVB 0.5e-6 x 84e-6
three 28 um bars in series:
vcn sits 0.38 of M12's drop,
0.47 to 0.52 V, above rb} 1615 632 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 720 0 0 {name=M14 l=0.45u w=28.58u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.717p ad=5.43p ps=58.52u pd=29.34u hide_texts=true}
T {M14 28.58u/0.45u ng=2
M6's finger at M6's density,
so rb follows o1 within 20 mV
and the fold nodes follow o1
down at ff and 105 C; M4B
keeps 0.21 V or more} 1332 694 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1830 100 0 0 {name=M7 l=2u w=652.5u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=127.2p ad=124p ps=697.7u pd=675.3u hide_texts=true}
T {M7 652.5u/2u ng=60
489 uA at 27 C, 363 uA at
slow_hot: (CL + Cc) times 45
V/us with M6 off} 1862 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 370 0 0 {name=M6 l=0.45u w=714.5u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=140p ad=135.8p ps=762.7u pd=733.5u hide_texts=true}
T {M6 714.5u/0.45u ng=50
0.68 uA/um, gm6 8.9 mS, 24 dB
at Vds 0.15 V and 105 C; a
smaller Cgd adds less to Cc;
14.29 um fingers as M11} 1862 344 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 1700 180 1 0 {name=CC[1:0] model=cap_cmim w=24.04e-6 l=24.04e-6 m=1 spiceprefix=X hide_texts=true}
T {CC[1:0] 24.04e-6 x 24.04e-6
Cc 1.74 pF in two units: unity
gain 65 MHz at typical and 42
MHz at slow_hot, sampled noise
141 uV there} 1640 196 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 250 0 0 {name=MZ l=0.45u w=9u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=1.71p ps=19.36u pd=9.76u hide_texts=true}
T {MZ 9u/0.45u ng=2
triode Rz, 0.85 kOhm at
typical, Rz gm6 7.6} 1565 290 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 100 0 0 {name=M10R l=2u w=13.05u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.437p ad=2.48p ps=27.46u pd=13.81u hide_texts=true}
T {M10R 13.05u/2u ng=2
10 uA, M7/50} 2162 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 260 0 0 {name=M10 l=1u w=1.42u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4828p ad=0.4828p ps=3.52u pd=3.52u hide_texts=true}
T {M10 1.42u/1u ng=1
sets the Rz overdrive, same
source level as MZ} 2195 234 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 420 0 0 {name=M11 l=0.45u w=14.29u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.859p ad=4.859p ps=29.26u pd=29.26u hide_texts=true}
T {M11 14.29u/0.45u ng=1
M6/50 at M7/50, so ra follows
the o1 level; M6's finger} 2162 394 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -270 100 0 0 {name=M5T l=2u w=39.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.52p ad=7.543p ps=61.67u pd=41.22u hide_texts=true}
T {M5T 39.7u/2u ng=4
32 uA, 64 units of 0.5 uA} -238 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3950 560 0 0 {name=MTA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {MTA0 2u/0.45u ng=1
weight 1} -3918 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3690 560 0 0 {name=MTB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {MTB0 2u/0.45u ng=1
weight 1} -3658 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4040 380 2 1 {name=SAH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAH0 1u/0.45u ng=1
switch} -4016 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3900 380 2 0 {name=SAL0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAL0 1u/0.45u ng=1
switch} -3916 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3640 380 2 0 {name=SBL0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBL0 1u/0.45u ng=1
switch} -3656 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3780 380 2 1 {name=SBH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBH0 1u/0.45u ng=1
switch} -3756 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3880 100 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {MIP0 1u/0.45u ng=1
complement on vddh} -3848 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3880 200 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
T {MIN0 0.5u/0.45u ng=1
complement on vddh} -3790 174 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3270 560 0 0 {name=MTA1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {MTA1 4u/0.45u ng=2
weight 2} -3238 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3010 560 0 0 {name=MTB1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true}
T {MTB1 4u/0.45u ng=2
weight 2} -2978 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3360 380 2 1 {name=SAH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAH1 1u/0.45u ng=1
switch} -3336 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3220 380 2 0 {name=SAL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAL1 1u/0.45u ng=1
switch} -3236 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2960 380 2 0 {name=SBL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBL1 1u/0.45u ng=1
switch} -2976 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3100 380 2 1 {name=SBH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBH1 1u/0.45u ng=1
switch} -3076 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3200 100 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {MIP1 1u/0.45u ng=1
complement on vddh} -3168 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3200 200 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
T {MIN1 0.5u/0.45u ng=1
complement on vddh} -3110 174 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2590 560 0 0 {name=MTA2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true}
T {MTA2 8u/0.45u ng=4
weight 4} -2558 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2330 560 0 0 {name=MTB2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true}
T {MTB2 8u/0.45u ng=4
weight 4} -2298 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2680 380 2 1 {name=SAH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAH2 1u/0.45u ng=1
switch} -2656 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2540 380 2 0 {name=SAL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAL2 1u/0.45u ng=1
switch} -2556 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2280 380 2 0 {name=SBL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBL2 1u/0.45u ng=1
switch} -2296 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2420 380 2 1 {name=SBH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBH2 1u/0.45u ng=1
switch} -2396 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2520 100 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {MIP2 1u/0.45u ng=1
complement on vddh} -2488 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2520 200 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
T {MIN2 0.5u/0.45u ng=1
complement on vddh} -2430 174 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1910 560 0 0 {name=MTA3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u hide_texts=true}
T {MTA3 16u/0.45u ng=8
weight 8} -1878 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1650 560 0 0 {name=MTB3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u hide_texts=true}
T {MTB3 16u/0.45u ng=8
weight 8} -1618 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2000 380 2 1 {name=SAH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAH3 1u/0.45u ng=1
switch} -1976 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1860 380 2 0 {name=SAL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAL3 1u/0.45u ng=1
switch} -1876 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 380 2 0 {name=SBL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBL3 1u/0.45u ng=1
switch} -1616 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1740 380 2 1 {name=SBH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBH3 1u/0.45u ng=1
switch} -1716 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1840 100 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {MIP3 1u/0.45u ng=1
complement on vddh} -1808 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1840 200 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
T {MIN3 0.5u/0.45u ng=1
complement on vddh} -1750 174 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1230 560 0 0 {name=MTA4 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68p ad=6.08p ps=42.68u pd=38.08u hide_texts=true}
T {MTA4 32u/0.45u ng=16
weight 16} -1198 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -970 560 0 0 {name=MTB4 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68p ad=6.08p ps=42.68u pd=38.08u hide_texts=true}
T {MTB4 32u/0.45u ng=16
weight 16} -938 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 380 2 1 {name=SAH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAH4 1u/0.45u ng=1
switch} -1296 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1180 380 2 0 {name=SAL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SAL4 1u/0.45u ng=1
switch} -1196 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 380 2 0 {name=SBL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBL4 1u/0.45u ng=1
switch} -936 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 380 2 1 {name=SBH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {SBH4 1u/0.45u ng=1
switch} -1036 306 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1160 100 0 0 {name=MIP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true}
T {MIP4 1u/0.45u ng=1
complement on vddh} -1128 74 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 200 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
T {MIN4 0.5u/0.45u ng=1
complement on vddh} -1070 174 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -470 560 0 0 {name=MTAF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {MTAF 2u/0.45u ng=1
fixed weight 1 at -dV, centres
code 16} -438 534 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -670 560 0 0 {name=MTBF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
T {MTBF 2u/0.45u ng=1
fixed weight 1 at +dV} -638 534 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} -4450 160 0 0 {name=RDT w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RDT 0.5e-6 x 88e-6
divider top} -4435 132 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} -4450 340 0 0 {name=RDM w=0.5e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RDM 0.5e-6 x 17.2e-6
sets dV = 90 mV, step 1.60 mV} -4435 312 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} -4450 520 0 0 {name=RDB w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RDB 0.5e-6 x 88e-6
divider bottom} -4435 492 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} -4600 280 0 0 {name=CDH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X hide_texts=true}
T {CDH 26e-6 x 26e-6
divider noise filter} -4585 252 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} -4600 460 0 0 {name=CDL model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X hide_texts=true}
T {CDL 26e-6 x 26e-6
divider noise filter} -4585 432 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} -4800 130 0 0 {name=CPB[1:0] model=cap_cmim w=25.46e-6 l=25.46e-6 m=1 spiceprefix=X hide_texts=true}
T {CPB[1:0] 25.46e-6 x 25.46e-6
pbias decoupling in two units} -4785 102 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} -4800 730 0 0 {name=CNB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X hide_texts=true}
T {CNB 26e-6 x 26e-6
nbias decoupling} -4785 702 0 0 0.17 0.17 {}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=pbias}
C {lab_wire.sym} 300 170 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 700 220 0 0 {name=l3 lab=vddh}
C {lab_pin.sym} 1200 220 0 1 {name=l4 lab=vddh}
C {lab_pin.sym} 700 520 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1200 520 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 700 160 0 0 {name=l7 lab=xa}
C {lab_wire.sym} 1200 160 0 1 {name=l8 lab=xb}
C {lab_wire.sym} 880 100 0 1 {name=l9 lab=ya}
C {lab_wire.sym} 880 220 0 1 {name=l10 lab=za}
C {lab_wire.sym} 1060 520 0 1 {name=l11 lab=vcn}
C {lab_pin.sym} 960 760 0 0 {name=l12 lab=nbias}
C {lab_wire.sym} 560 620 0 0 {name=l13 lab=fold_a}
C {lab_wire.sym} 1120 660 0 0 {name=l14 lab=fold_b}
C {lab_wire.sym} -100 620 0 0 {name=l15 lab=fold_a}
C {lab_wire.sym} -100 660 0 0 {name=l16 lab=fold_b}
C {lab_pin.sym} 1320 440 0 1 {name=l17 lab=vddh}
C {lab_pin.sym} 1280 470 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1320 580 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1600 610 0 1 {name=l20 lab=vcn}
C {lab_wire.sym} 1460 515 0 0 {name=l21 lab=ztc}
C {lab_wire.sym} 1460 690 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 1810 100 0 0 {name=l23 lab=pbias}
C {lab_wire.sym} 1300 370 0 0 {name=l24 lab=o1}
C {lab_pin.sym} 1550 250 0 1 {name=l25 lab=vss}
C {lab_wire.sym} 1620 180 0 0 {name=l26 lab=cz}
C {lab_pin.sym} 2110 100 0 0 {name=l27 lab=pbias}
C {lab_wire.sym} 2040 150 0 0 {name=l28 lab=vz}
C {lab_pin.sym} 2150 260 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 2150 340 0 1 {name=l30 lab=ra}
C {lab_pin.sym} -290 100 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} -4020 380 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -3920 380 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -3760 380 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -3660 380 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -4060 380 0 0 {name=l36 lab=trim_h[0]}
C {lab_pin.sym} -3620 380 0 1 {name=l37 lab=trim_h[0]}
C {lab_pin.sym} -3860 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -3900 100 0 0 {name=l39 lab=trim_h[0]}
C {lab_wire.sym} -3800 150 0 1 {name=l40 lab=tb0}
C {lab_wire.sym} -3970 440 0 0 {name=l41 lab=ga0}
C {lab_wire.sym} -3710 440 0 0 {name=l42 lab=gb0}
C {lab_pin.sym} -3340 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -3240 380 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -3080 380 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -2980 380 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -3380 380 0 0 {name=l47 lab=trim_h[1]}
C {lab_pin.sym} -2940 380 0 1 {name=l48 lab=trim_h[1]}
C {lab_pin.sym} -3180 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -3220 100 0 0 {name=l50 lab=trim_h[1]}
C {lab_wire.sym} -3120 150 0 1 {name=l51 lab=tb1}
C {lab_wire.sym} -3290 440 0 0 {name=l52 lab=ga1}
C {lab_wire.sym} -3030 440 0 0 {name=l53 lab=gb1}
C {lab_wire.sym} -3400 280 0 0 {name=l54 lab=hi}
C {lab_wire.sym} -3400 300 0 0 {name=l55 lab=lo}
C {lab_pin.sym} -2660 380 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -2560 380 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -2400 380 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -2300 380 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -2700 380 0 0 {name=l60 lab=trim_h[2]}
C {lab_pin.sym} -2260 380 0 1 {name=l61 lab=trim_h[2]}
C {lab_pin.sym} -2500 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -2540 100 0 0 {name=l63 lab=trim_h[2]}
C {lab_wire.sym} -2440 150 0 1 {name=l64 lab=tb2}
C {lab_wire.sym} -2610 440 0 0 {name=l65 lab=ga2}
C {lab_wire.sym} -2350 440 0 0 {name=l66 lab=gb2}
C {lab_wire.sym} -2720 280 0 0 {name=l67 lab=hi}
C {lab_wire.sym} -2720 300 0 0 {name=l68 lab=lo}
C {lab_pin.sym} -1980 380 0 1 {name=l69 lab=vss}
C {lab_pin.sym} -1880 380 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -1720 380 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -1620 380 0 0 {name=l72 lab=vss}
C {lab_pin.sym} -2020 380 0 0 {name=l73 lab=trim_h[3]}
C {lab_pin.sym} -1580 380 0 1 {name=l74 lab=trim_h[3]}
C {lab_pin.sym} -1820 230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -1860 100 0 0 {name=l76 lab=trim_h[3]}
C {lab_wire.sym} -1760 150 0 1 {name=l77 lab=tb3}
C {lab_wire.sym} -1930 440 0 0 {name=l78 lab=ga3}
C {lab_wire.sym} -1670 440 0 0 {name=l79 lab=gb3}
C {lab_wire.sym} -2040 280 0 0 {name=l80 lab=hi}
C {lab_wire.sym} -2040 300 0 0 {name=l81 lab=lo}
C {lab_pin.sym} -1300 380 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -1200 380 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -1040 380 0 1 {name=l84 lab=vss}
C {lab_pin.sym} -940 380 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -1340 380 0 0 {name=l86 lab=trim_h[4]}
C {lab_pin.sym} -900 380 0 1 {name=l87 lab=trim_h[4]}
C {lab_pin.sym} -1140 230 0 1 {name=l88 lab=vss}
C {lab_pin.sym} -1180 100 0 0 {name=l89 lab=trim_h[4]}
C {lab_wire.sym} -1080 150 0 1 {name=l90 lab=tb4}
C {lab_wire.sym} -1250 440 0 0 {name=l91 lab=ga4}
C {lab_wire.sym} -990 440 0 0 {name=l92 lab=gb4}
C {lab_wire.sym} -1360 280 0 0 {name=l93 lab=hi}
C {lab_wire.sym} -1360 300 0 0 {name=l94 lab=lo}
C {lab_wire.sym} -350 480 0 0 {name=l95 lab=tailx}
C {lab_pin.sym} -4450 550 0 0 {name=l96 lab=vss}
C {lab_wire.sym} -4330 280 0 0 {name=l97 lab=hi}
C {lab_wire.sym} -4150 300 0 0 {name=l98 lab=lo}
C {lab_wire.sym} -760 280 0 0 {name=l99 lab=hi}
C {lab_wire.sym} -560 300 0 0 {name=l100 lab=lo}
C {lab_pin.sym} -4600 310 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -4600 490 0 0 {name=l102 lab=vss}
N -4950 0 2300 0 {lab=vddh}
N -4950 880 2150 880 {lab=vss}
N 200 70 200 0 {lab=vddh}
N 200 100 200 70 {lab=vddh}
N 200 130 200 170 {lab=tail}
N 0 190 0 170 {lab=tail}
N 0 170 400 170 {lab=tail}
N 400 170 400 190 {lab=tail}
N 0 220 0 190 {lab=tail}
N 400 220 400 190 {lab=tail}
N -120 220 -40 220 {lab=inn}
N 0 250 0 620 {lab=fold_a}
N 400 250 400 660 {lab=fold_b}
N 700 70 700 0 {lab=vddh}
N 700 100 700 70 {lab=vddh}
N 1200 70 1200 0 {lab=vddh}
N 1200 100 1200 70 {lab=vddh}
N 700 790 700 880 {lab=vss}
N 700 760 700 790 {lab=vss}
N 1200 790 1200 880 {lab=vss}
N 1200 760 1200 790 {lab=vss}
N 700 130 700 190 {lab=xa}
N 1200 130 1200 190 {lab=xb}
N 700 250 700 330 {lab=ya}
N 700 390 700 490 {lab=za}
N 700 550 700 730 {lab=fold_a}
N 1200 250 1200 490 {lab=o1}
N 1200 550 1200 730 {lab=fold_b}
N 740 100 1160 100 {lab=ya}
N 740 220 1160 220 {lab=za}
N 780 100 780 290 {lab=ya}
N 780 290 700 290 {lab=ya}
N 820 220 820 440 {lab=za}
N 820 440 700 440 {lab=za}
N 740 520 1160 520 {lab=vcn}
N 740 760 1160 760 {lab=nbias}
N -650 620 700 620 {lab=fold_a}
N -3930 660 1200 660 {lab=fold_b}
N 1320 470 1320 440 {lab=vddh}
N 1320 500 1320 550 {lab=ztc}
N 1280 580 1280 525 {lab=ztc}
N 1280 525 1320 525 {lab=ztc}
N 1320 610 1320 690 {lab=rb}
N 1280 720 1280 665 {lab=rb}
N 1280 665 1320 665 {lab=rb}
N 1320 750 1320 880 {lab=vss}
N 1320 720 1320 750 {lab=vss}
N 1320 515 1600 515 {lab=ztc}
N 1600 515 1600 530 {lab=ztc}
N 1600 590 1600 630 {lab=vcn}
N 1600 690 1320 690 {lab=rb}
N 1850 70 1850 0 {lab=vddh}
N 1850 100 1850 70 {lab=vddh}
N 1850 400 1850 880 {lab=vss}
N 1850 370 1850 400 {lab=vss}
N 1850 130 1850 340 {lab=out}
N 1200 370 1810 370 {lab=o1}
N 1550 280 1550 370 {lab=o1}
N 1550 220 1550 180 {lab=cz}
N 1550 180 1670 180 {lab=cz}
N 1730 180 1850 180 {lab=out}
N 1850 260 1950 260 {lab=out}
N 2150 70 2150 0 {lab=vddh}
N 2150 100 2150 70 {lab=vddh}
N 2150 130 2150 230 {lab=vz}
N 2110 260 2110 180 {lab=vz}
N 2110 180 2150 180 {lab=vz}
N 2110 180 2110 150 {lab=vz}
N 2110 150 1490 150 {lab=vz}
N 1490 150 1490 250 {lab=vz}
N 1490 250 1510 250 {lab=vz}
N 2150 290 2150 390 {lab=ra}
N 2110 420 2110 340 {lab=ra}
N 2110 340 2150 340 {lab=ra}
N 2150 450 2150 880 {lab=vss}
N 2150 420 2150 450 {lab=vss}
N -250 70 -250 0 {lab=vddh}
N -250 100 -250 70 {lab=vddh}
N -250 130 -250 480 {lab=tailx}
N -4020 350 -4020 280 {lab=hi}
N -3920 350 -3920 300 {lab=lo}
N -3760 350 -3760 280 {lab=hi}
N -3660 350 -3660 300 {lab=lo}
N -3880 380 -3800 380 {lab=tb0}
N -4020 410 -4020 440 {lab=ga0}
N -4020 440 -3920 440 {lab=ga0}
N -3920 440 -3920 410 {lab=ga0}
N -3760 410 -3760 440 {lab=gb0}
N -3760 440 -3660 440 {lab=gb0}
N -3660 440 -3660 410 {lab=gb0}
N -3860 70 -3860 0 {lab=vddh}
N -3860 100 -3860 70 {lab=vddh}
N -3860 200 -3860 230 {lab=vss}
N -3900 100 -3900 200 {lab=trim_h[0]}
N -3860 130 -3860 170 {lab=tb0}
N -3860 150 -3800 150 {lab=tb0}
N -3800 150 -3800 380 {lab=tb0}
N -3970 440 -3970 560 {lab=ga0}
N -3710 440 -3710 560 {lab=gb0}
N -3930 560 -3930 530 {lab=tailx}
N -3930 530 -3930 480 {lab=tailx}
N -3670 560 -3670 530 {lab=tailx}
N -3670 530 -3670 480 {lab=tailx}
N -3930 590 -3930 660 {lab=fold_b}
N -3670 590 -3670 620 {lab=fold_a}
N -3340 350 -3340 280 {lab=hi}
N -3240 350 -3240 300 {lab=lo}
N -3080 350 -3080 280 {lab=hi}
N -2980 350 -2980 300 {lab=lo}
N -3200 380 -3120 380 {lab=tb1}
N -3340 410 -3340 440 {lab=ga1}
N -3340 440 -3240 440 {lab=ga1}
N -3240 440 -3240 410 {lab=ga1}
N -3080 410 -3080 440 {lab=gb1}
N -3080 440 -2980 440 {lab=gb1}
N -2980 440 -2980 410 {lab=gb1}
N -3180 70 -3180 0 {lab=vddh}
N -3180 100 -3180 70 {lab=vddh}
N -3180 200 -3180 230 {lab=vss}
N -3220 100 -3220 200 {lab=trim_h[1]}
N -3180 130 -3180 170 {lab=tb1}
N -3180 150 -3120 150 {lab=tb1}
N -3120 150 -3120 380 {lab=tb1}
N -3290 440 -3290 560 {lab=ga1}
N -3030 440 -3030 560 {lab=gb1}
N -3250 560 -3250 530 {lab=tailx}
N -3250 530 -3250 480 {lab=tailx}
N -2990 560 -2990 530 {lab=tailx}
N -2990 530 -2990 480 {lab=tailx}
N -3250 590 -3250 660 {lab=fold_b}
N -2990 590 -2990 620 {lab=fold_a}
N -2660 350 -2660 280 {lab=hi}
N -2560 350 -2560 300 {lab=lo}
N -2400 350 -2400 280 {lab=hi}
N -2300 350 -2300 300 {lab=lo}
N -2520 380 -2440 380 {lab=tb2}
N -2660 410 -2660 440 {lab=ga2}
N -2660 440 -2560 440 {lab=ga2}
N -2560 440 -2560 410 {lab=ga2}
N -2400 410 -2400 440 {lab=gb2}
N -2400 440 -2300 440 {lab=gb2}
N -2300 440 -2300 410 {lab=gb2}
N -2500 70 -2500 0 {lab=vddh}
N -2500 100 -2500 70 {lab=vddh}
N -2500 200 -2500 230 {lab=vss}
N -2540 100 -2540 200 {lab=trim_h[2]}
N -2500 130 -2500 170 {lab=tb2}
N -2500 150 -2440 150 {lab=tb2}
N -2440 150 -2440 380 {lab=tb2}
N -2610 440 -2610 560 {lab=ga2}
N -2350 440 -2350 560 {lab=gb2}
N -2570 560 -2570 530 {lab=tailx}
N -2570 530 -2570 480 {lab=tailx}
N -2310 560 -2310 530 {lab=tailx}
N -2310 530 -2310 480 {lab=tailx}
N -2570 590 -2570 660 {lab=fold_b}
N -2310 590 -2310 620 {lab=fold_a}
N -1980 350 -1980 280 {lab=hi}
N -1880 350 -1880 300 {lab=lo}
N -1720 350 -1720 280 {lab=hi}
N -1620 350 -1620 300 {lab=lo}
N -1840 380 -1760 380 {lab=tb3}
N -1980 410 -1980 440 {lab=ga3}
N -1980 440 -1880 440 {lab=ga3}
N -1880 440 -1880 410 {lab=ga3}
N -1720 410 -1720 440 {lab=gb3}
N -1720 440 -1620 440 {lab=gb3}
N -1620 440 -1620 410 {lab=gb3}
N -1820 70 -1820 0 {lab=vddh}
N -1820 100 -1820 70 {lab=vddh}
N -1820 200 -1820 230 {lab=vss}
N -1860 100 -1860 200 {lab=trim_h[3]}
N -1820 130 -1820 170 {lab=tb3}
N -1820 150 -1760 150 {lab=tb3}
N -1760 150 -1760 380 {lab=tb3}
N -1930 440 -1930 560 {lab=ga3}
N -1670 440 -1670 560 {lab=gb3}
N -1890 560 -1890 530 {lab=tailx}
N -1890 530 -1890 480 {lab=tailx}
N -1630 560 -1630 530 {lab=tailx}
N -1630 530 -1630 480 {lab=tailx}
N -1890 590 -1890 660 {lab=fold_b}
N -1630 590 -1630 620 {lab=fold_a}
N -1300 350 -1300 280 {lab=hi}
N -1200 350 -1200 300 {lab=lo}
N -1040 350 -1040 280 {lab=hi}
N -940 350 -940 300 {lab=lo}
N -1160 380 -1080 380 {lab=tb4}
N -1300 410 -1300 440 {lab=ga4}
N -1300 440 -1200 440 {lab=ga4}
N -1200 440 -1200 410 {lab=ga4}
N -1040 410 -1040 440 {lab=gb4}
N -1040 440 -940 440 {lab=gb4}
N -940 440 -940 410 {lab=gb4}
N -1140 70 -1140 0 {lab=vddh}
N -1140 100 -1140 70 {lab=vddh}
N -1140 200 -1140 230 {lab=vss}
N -1180 100 -1180 200 {lab=trim_h[4]}
N -1140 130 -1140 170 {lab=tb4}
N -1140 150 -1080 150 {lab=tb4}
N -1080 150 -1080 380 {lab=tb4}
N -1250 440 -1250 560 {lab=ga4}
N -990 440 -990 560 {lab=gb4}
N -1210 560 -1210 530 {lab=tailx}
N -1210 530 -1210 480 {lab=tailx}
N -950 560 -950 530 {lab=tailx}
N -950 530 -950 480 {lab=tailx}
N -1210 590 -1210 660 {lab=fold_b}
N -950 590 -950 620 {lab=fold_a}
N -450 560 -450 530 {lab=tailx}
N -450 530 -450 480 {lab=tailx}
N -650 560 -650 530 {lab=tailx}
N -650 530 -650 480 {lab=tailx}
N -450 590 -450 660 {lab=fold_b}
N -650 590 -650 620 {lab=fold_a}
N -690 280 -690 560 {lab=hi}
N -490 300 -490 560 {lab=lo}
N -3930 480 -250 480 {lab=tailx}
N -3670 620 -650 620 {lab=fold_a}
N -4450 190 -4450 310 {lab=hi}
N -4450 370 -4450 490 {lab=lo}
N -4450 280 -690 280 {lab=hi}
N -4450 400 -4210 400 {lab=lo}
N -4210 400 -4210 300 {lab=lo}
N -4210 300 -490 300 {lab=lo}
N -4570 60 -4450 60 {lab=vref}
N -4450 60 -4450 130 {lab=vref}
N -4450 250 -4600 250 {lab=hi}
N -4450 430 -4600 430 {lab=lo}
N -4800 100 -4800 0 {lab=vddh}
N -4800 160 -4800 200 {lab=pbias}
N -4800 200 -4900 200 {lab=pbias}
N -4900 700 -4800 700 {lab=nbias}
N -4800 760 -4800 880 {lab=vss}
