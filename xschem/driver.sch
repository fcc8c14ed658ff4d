v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by gen_schematic.tcl from driver.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}
T {driver   unity-gain Miller driver with triode Rz and trim} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -350 0 0 {name=p1 lab=vddh}
C {iopin.sym} -380 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -290 0 0 {name=p3 lab=vref}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=inp}
C {ipin.sym} -380 -230 0 0 {name=p5 lab=inn}
C {opin.sym} -380 -200 0 0 {name=p6 lab=out}
C {ipin.sym} -380 -170 0 0 {name=p7 lab=pbias}
C {ipin.sym} -380 -140 0 0 {name=p8 lab=nbias}
C {ipin.sym} -380 -110 0 0 {name=p9 lab=trim_h[4:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=2u w=124u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=26.66p ad=23.56p ps=149.8u pd=128.6u}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vddh}
T {M5 124u/2u: tail 100 uA, 5 x bias MP1 density} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M1 l=0.45u w=200u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.6p ad=38p ps=242.6u pd=238u}
C {lab_pin.sym} 440 270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 440 330 0 1 {name=l6 lab=fold_b}
C {lab_pin.sym} 400 300 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 440 300 0 1 {name=l8 lab=tail}
T {M1 200u/0.45u: 50 uA at 0.25 uA/um, gm/Id 16, gm1 0.80 mS} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=M2 l=0.45u w=200u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.6p ad=38p ps=242.6u pd=238u}
C {lab_pin.sym} 860 270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 860 330 0 1 {name=l10 lab=fold_a}
C {lab_pin.sym} 820 300 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 860 300 0 1 {name=l12 lab=tail}
T {M2 200u/0.45u: matched to M1} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M8A l=0.6u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1p ad=2.85p ps=31.36u pd=15.76u}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=vddh}
C {lab_pin.sym} 20 630 0 1 {name=l14 lab=xa}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=ya}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vddh}
T {M8A 15u/0.6u: load 50 uA at 3.3 uA/um, low gm for noise, small gate C for the mirror pole} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=M8B l=0.6u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1p ad=2.85p ps=31.36u pd=15.76u}
C {lab_pin.sym} 440 570 0 1 {name=l17 lab=vddh}
C {lab_pin.sym} 440 630 0 1 {name=l18 lab=xb}
C {lab_pin.sym} 400 600 0 0 {name=l19 lab=ya}
C {lab_pin.sym} 440 600 0 1 {name=l20 lab=vddh}
T {M8B 15u/0.6u: matched to M8A} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M9A l=0.45u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.95p ad=5.7p ps=47.12u pd=31.52u}
C {lab_pin.sym} 860 570 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 860 630 0 1 {name=l22 lab=ya}
C {lab_pin.sym} 820 600 0 0 {name=l23 lab=za}
C {lab_pin.sym} 860 600 0 1 {name=l24 lab=vddh}
T {M9A 30u/0.45u: PMOS cascode} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M9B l=0.45u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.95p ad=5.7p ps=47.12u pd=31.52u}
C {lab_pin.sym} 1280 570 0 1 {name=l25 lab=xb}
C {lab_pin.sym} 1280 630 0 1 {name=l26 lab=o1}
C {lab_pin.sym} 1240 600 0 0 {name=l27 lab=za}
C {lab_pin.sym} 1280 600 0 1 {name=l28 lab=vddh}
T {M9B 30u/0.45u: PMOS cascode} 1300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=RC w=1e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 1 {name=l29 lab=ya}
C {lab_pin.sym} 1680 630 0 1 {name=l30 lab=za}
T {RC 1e-6 x 34e-6: self-bias drop 0.4 V at 50 uA, above M8 Vdsat and below Vth} 1720 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=M4A l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 2120 570 0 1 {name=l31 lab=za}
C {lab_pin.sym} 2120 630 0 1 {name=l32 lab=fold_a}
C {lab_pin.sym} 2080 600 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 2120 600 0 1 {name=l34 lab=vss}
T {M4A 100u/0.6u: NMOS cascode, gm/Id 15 for o1 headroom} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M4B l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=o1}
C {lab_pin.sym} 20 930 0 1 {name=l36 lab=fold_b}
C {lab_pin.sym} -20 900 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 20 900 0 1 {name=l38 lab=vss}
T {M4B 100u/0.6u: NMOS cascode} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=M3A l=2u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.38p ad=13.68p ps=93.64u pd=75.04u}
C {lab_pin.sym} 440 870 0 1 {name=l39 lab=fold_a}
C {lab_pin.sym} 440 930 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 440 900 0 1 {name=l42 lab=vss}
T {M3A 72u/2u: sink 115 uA (pair 50, trim 15, cascode 50), bias MN3 density} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=M3B l=2u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.38p ad=13.68p ps=93.64u pd=75.04u}
C {lab_pin.sym} 860 870 0 1 {name=l43 lab=fold_b}
C {lab_pin.sym} 860 930 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 860 900 0 1 {name=l46 lab=vss}
T {M3B 72u/2u: matched to M3A} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M13 l=2u w=6.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.108p ad=1.178p ps=13.76u pd=6.96u}
C {lab_pin.sym} 20 1170 0 1 {name=l47 lab=vddh}
C {lab_pin.sym} 20 1230 0 1 {name=l48 lab=vcn}
C {lab_pin.sym} -20 1200 0 0 {name=l49 lab=pbias}
C {lab_pin.sym} 20 1200 0 1 {name=l50 lab=vddh}
T {M13 6.2u/2u: 5 uA for vcn} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=M12 l=2u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 440 1170 0 1 {name=l51 lab=vcn}
C {lab_pin.sym} 440 1230 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 400 1200 0 0 {name=l53 lab=vcn}
C {lab_pin.sym} 440 1200 0 1 {name=l54 lab=vss}
T {M12 0.7u/2u: long diode puts the fold nodes near 0.35 V} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M7 l=2u w=435u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=85.91p ad=82.65p ps=472.6u pd=450.2u}
C {lab_pin.sym} 20 1470 0 1 {name=l55 lab=vddh}
C {lab_pin.sym} 20 1530 0 1 {name=l56 lab=out}
C {lab_pin.sym} -20 1500 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 20 1500 0 1 {name=l58 lab=vddh}
T {M7 435u/2u: 350 uA, 17.5 x bias MP1 density} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=M6 l=0.45u w=1000.3u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=194.3p ad=190.1p ps=1056u pd=1027u}
C {lab_pin.sym} 440 1470 0 1 {name=l59 lab=out}
C {lab_pin.sym} 440 1530 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 400 1500 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 440 1500 0 1 {name=l62 lab=vss}
T {M6 1000.3u/0.45u: 0.35 uA/um, weak inversion, 24 dB at Vds 0.15 V and 105 C; 14.29 um fingers as M11} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1500 0 0 {name=CC[1:0] model=cap_cmim w=24.04e-6 l=24.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1470 0 1 {name=l63 lab=out}
C {lab_pin.sym} 840 1530 0 1 {name=l64 lab=cz}
T {CC[1:0] 24.04e-6 x 24.04e-6: Cc 1.74 pF in two units: slew 100 uA/Cc = 57 V/us, unity gain 61 MHz at typical} 880 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1500 0 0 {name=MZ l=0.45u w=7u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38p ad=1.33p ps=15.36u pd=7.76u}
C {lab_pin.sym} 1280 1470 0 1 {name=l65 lab=cz}
C {lab_pin.sym} 1280 1530 0 1 {name=l66 lab=o1}
C {lab_pin.sym} 1240 1500 0 0 {name=l67 lab=vz}
C {lab_pin.sym} 1280 1500 0 1 {name=l68 lab=vss}
T {MZ 7u/0.45u: triode Rz, 1.17 kOhm at typical} 1300 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M10R l=2u w=12.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.216p ad=2.356p ps=26.16u pd=13.16u}
C {lab_pin.sym} 20 1770 0 1 {name=l69 lab=vddh}
C {lab_pin.sym} 20 1830 0 1 {name=l70 lab=vz}
C {lab_pin.sym} -20 1800 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 20 1800 0 1 {name=l72 lab=vddh}
T {M10R 12.4u/2u: 10 uA, M7/35} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 1770 0 1 {name=l73 lab=vz}
C {lab_pin.sym} 440 1830 0 1 {name=l74 lab=ra}
C {lab_pin.sym} 400 1800 0 0 {name=l75 lab=vz}
C {lab_pin.sym} 440 1800 0 1 {name=l76 lab=vss}
T {M10 2u/1u: sets the Rz overdrive, same source level as MZ} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=M11 l=0.45u w=28.58u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.717p ad=5.43p ps=58.52u pd=29.34u}
C {lab_pin.sym} 860 1770 0 1 {name=l77 lab=ra}
C {lab_pin.sym} 860 1830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l79 lab=ra}
C {lab_pin.sym} 860 1800 0 1 {name=l80 lab=vss}
T {M11 28.58u/0.45u: M6/35 at M7/35, so ra follows the o1 level; M6's finger} 880 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=M5T l=2u w=39.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.52p ad=7.543p ps=61.67u pd=41.22u}
C {lab_pin.sym} 20 2070 0 1 {name=l81 lab=vddh}
C {lab_pin.sym} 20 2130 0 1 {name=l82 lab=tailx}
C {lab_pin.sym} -20 2100 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 20 2100 0 1 {name=l84 lab=vddh}
T {M5T 39.7u/2u: 32 uA, 64 units of 0.5 uA} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2100 0 0 {name=MTA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 2070 0 1 {name=l85 lab=tailx}
C {lab_pin.sym} 440 2130 0 1 {name=l86 lab=fold_b}
C {lab_pin.sym} 400 2100 0 0 {name=l87 lab=ga0}
C {lab_pin.sym} 440 2100 0 1 {name=l88 lab=tailx}
T {MTA0 2u/0.45u: weight 1} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2100 0 0 {name=MTB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 2070 0 1 {name=l89 lab=tailx}
C {lab_pin.sym} 860 2130 0 1 {name=l90 lab=fold_a}
C {lab_pin.sym} 820 2100 0 0 {name=l91 lab=gb0}
C {lab_pin.sym} 860 2100 0 1 {name=l92 lab=tailx}
T {MTB0 2u/0.45u: weight 1} 880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2100 0 0 {name=SAH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 2070 0 1 {name=l93 lab=ga0}
C {lab_pin.sym} 1280 2130 0 1 {name=l94 lab=hi}
C {lab_pin.sym} 1240 2100 0 0 {name=l95 lab=trim_h[0]}
C {lab_pin.sym} 1280 2100 0 1 {name=l96 lab=vss}
T {SAH0 1u/0.45u: switch} 1300 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2100 0 0 {name=SAL0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 2070 0 1 {name=l97 lab=ga0}
C {lab_pin.sym} 1700 2130 0 1 {name=l98 lab=lo}
C {lab_pin.sym} 1660 2100 0 0 {name=l99 lab=tb0}
C {lab_pin.sym} 1700 2100 0 1 {name=l100 lab=vss}
T {SAL0 1u/0.45u: switch} 1720 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=SBL0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 2070 0 1 {name=l101 lab=gb0}
C {lab_pin.sym} 2120 2130 0 1 {name=l102 lab=lo}
C {lab_pin.sym} 2080 2100 0 0 {name=l103 lab=trim_h[0]}
C {lab_pin.sym} 2120 2100 0 1 {name=l104 lab=vss}
T {SBL0 1u/0.45u: switch} 2140 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=SBH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2370 0 1 {name=l105 lab=gb0}
C {lab_pin.sym} 20 2430 0 1 {name=l106 lab=hi}
C {lab_pin.sym} -20 2400 0 0 {name=l107 lab=tb0}
C {lab_pin.sym} 20 2400 0 1 {name=l108 lab=vss}
T {SBH0 1u/0.45u: switch} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2400 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 2370 0 1 {name=l109 lab=vddh}
C {lab_pin.sym} 440 2430 0 1 {name=l110 lab=tb0}
C {lab_pin.sym} 400 2400 0 0 {name=l111 lab=trim_h[0]}
C {lab_pin.sym} 440 2400 0 1 {name=l112 lab=vddh}
T {MIP0 1u/0.45u: complement on vddh} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 2370 0 1 {name=l113 lab=tb0}
C {lab_pin.sym} 860 2430 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l115 lab=trim_h[0]}
C {lab_pin.sym} 860 2400 0 1 {name=l116 lab=vss}
T {MIN0 0.5u/0.45u: complement on vddh} 880 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=MTA1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1280 2370 0 1 {name=l117 lab=tailx}
C {lab_pin.sym} 1280 2430 0 1 {name=l118 lab=fold_b}
C {lab_pin.sym} 1240 2400 0 0 {name=l119 lab=ga1}
C {lab_pin.sym} 1280 2400 0 1 {name=l120 lab=tailx}
T {MTA1 4u/0.45u: weight 2} 1300 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2400 0 0 {name=MTB1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1700 2370 0 1 {name=l121 lab=tailx}
C {lab_pin.sym} 1700 2430 0 1 {name=l122 lab=fold_a}
C {lab_pin.sym} 1660 2400 0 0 {name=l123 lab=gb1}
C {lab_pin.sym} 1700 2400 0 1 {name=l124 lab=tailx}
T {MTB1 4u/0.45u: weight 2} 1720 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=SAH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 2370 0 1 {name=l125 lab=ga1}
C {lab_pin.sym} 2120 2430 0 1 {name=l126 lab=hi}
C {lab_pin.sym} 2080 2400 0 0 {name=l127 lab=trim_h[1]}
C {lab_pin.sym} 2120 2400 0 1 {name=l128 lab=vss}
T {SAH1 1u/0.45u: switch} 2140 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=SAL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2670 0 1 {name=l129 lab=ga1}
C {lab_pin.sym} 20 2730 0 1 {name=l130 lab=lo}
C {lab_pin.sym} -20 2700 0 0 {name=l131 lab=tb1}
C {lab_pin.sym} 20 2700 0 1 {name=l132 lab=vss}
T {SAL1 1u/0.45u: switch} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2700 0 0 {name=SBL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 2670 0 1 {name=l133 lab=gb1}
C {lab_pin.sym} 440 2730 0 1 {name=l134 lab=lo}
C {lab_pin.sym} 400 2700 0 0 {name=l135 lab=trim_h[1]}
C {lab_pin.sym} 440 2700 0 1 {name=l136 lab=vss}
T {SBL1 1u/0.45u: switch} 460 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2700 0 0 {name=SBH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 2670 0 1 {name=l137 lab=gb1}
C {lab_pin.sym} 860 2730 0 1 {name=l138 lab=hi}
C {lab_pin.sym} 820 2700 0 0 {name=l139 lab=tb1}
C {lab_pin.sym} 860 2700 0 1 {name=l140 lab=vss}
T {SBH1 1u/0.45u: switch} 880 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2700 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 2670 0 1 {name=l141 lab=vddh}
C {lab_pin.sym} 1280 2730 0 1 {name=l142 lab=tb1}
C {lab_pin.sym} 1240 2700 0 0 {name=l143 lab=trim_h[1]}
C {lab_pin.sym} 1280 2700 0 1 {name=l144 lab=vddh}
T {MIP1 1u/0.45u: complement on vddh} 1300 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2700 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 2670 0 1 {name=l145 lab=tb1}
C {lab_pin.sym} 1700 2730 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1660 2700 0 0 {name=l147 lab=trim_h[1]}
C {lab_pin.sym} 1700 2700 0 1 {name=l148 lab=vss}
T {MIN1 0.5u/0.45u: complement on vddh} 1720 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2700 0 0 {name=MTA2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 2120 2670 0 1 {name=l149 lab=tailx}
C {lab_pin.sym} 2120 2730 0 1 {name=l150 lab=fold_b}
C {lab_pin.sym} 2080 2700 0 0 {name=l151 lab=ga2}
C {lab_pin.sym} 2120 2700 0 1 {name=l152 lab=tailx}
T {MTA2 8u/0.45u: weight 4} 2140 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MTB2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 2970 0 1 {name=l153 lab=tailx}
C {lab_pin.sym} 20 3030 0 1 {name=l154 lab=fold_a}
C {lab_pin.sym} -20 3000 0 0 {name=l155 lab=gb2}
C {lab_pin.sym} 20 3000 0 1 {name=l156 lab=tailx}
T {MTB2 8u/0.45u: weight 4} 40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=SAH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 2970 0 1 {name=l157 lab=ga2}
C {lab_pin.sym} 440 3030 0 1 {name=l158 lab=hi}
C {lab_pin.sym} 400 3000 0 0 {name=l159 lab=trim_h[2]}
C {lab_pin.sym} 440 3000 0 1 {name=l160 lab=vss}
T {SAH2 1u/0.45u: switch} 460 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=SAL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 2970 0 1 {name=l161 lab=ga2}
C {lab_pin.sym} 860 3030 0 1 {name=l162 lab=lo}
C {lab_pin.sym} 820 3000 0 0 {name=l163 lab=tb2}
C {lab_pin.sym} 860 3000 0 1 {name=l164 lab=vss}
T {SAL2 1u/0.45u: switch} 880 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3000 0 0 {name=SBL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 2970 0 1 {name=l165 lab=gb2}
C {lab_pin.sym} 1280 3030 0 1 {name=l166 lab=lo}
C {lab_pin.sym} 1240 3000 0 0 {name=l167 lab=trim_h[2]}
C {lab_pin.sym} 1280 3000 0 1 {name=l168 lab=vss}
T {SBL2 1u/0.45u: switch} 1300 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3000 0 0 {name=SBH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 2970 0 1 {name=l169 lab=gb2}
C {lab_pin.sym} 1700 3030 0 1 {name=l170 lab=hi}
C {lab_pin.sym} 1660 3000 0 0 {name=l171 lab=tb2}
C {lab_pin.sym} 1700 3000 0 1 {name=l172 lab=vss}
T {SBH2 1u/0.45u: switch} 1720 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 2970 0 1 {name=l173 lab=vddh}
C {lab_pin.sym} 2120 3030 0 1 {name=l174 lab=tb2}
C {lab_pin.sym} 2080 3000 0 0 {name=l175 lab=trim_h[2]}
C {lab_pin.sym} 2120 3000 0 1 {name=l176 lab=vddh}
T {MIP2 1u/0.45u: complement on vddh} 2140 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 3270 0 1 {name=l177 lab=tb2}
C {lab_pin.sym} 20 3330 0 1 {name=l178 lab=vss}
C {lab_pin.sym} -20 3300 0 0 {name=l179 lab=trim_h[2]}
C {lab_pin.sym} 20 3300 0 1 {name=l180 lab=vss}
T {MIN2 0.5u/0.45u: complement on vddh} 40 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3300 0 0 {name=MTA3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 440 3270 0 1 {name=l181 lab=tailx}
C {lab_pin.sym} 440 3330 0 1 {name=l182 lab=fold_b}
C {lab_pin.sym} 400 3300 0 0 {name=l183 lab=ga3}
C {lab_pin.sym} 440 3300 0 1 {name=l184 lab=tailx}
T {MTA3 16u/0.45u: weight 8} 460 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3300 0 0 {name=MTB3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 860 3270 0 1 {name=l185 lab=tailx}
C {lab_pin.sym} 860 3330 0 1 {name=l186 lab=fold_a}
C {lab_pin.sym} 820 3300 0 0 {name=l187 lab=gb3}
C {lab_pin.sym} 860 3300 0 1 {name=l188 lab=tailx}
T {MTB3 16u/0.45u: weight 8} 880 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3300 0 0 {name=SAH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 3270 0 1 {name=l189 lab=ga3}
C {lab_pin.sym} 1280 3330 0 1 {name=l190 lab=hi}
C {lab_pin.sym} 1240 3300 0 0 {name=l191 lab=trim_h[3]}
C {lab_pin.sym} 1280 3300 0 1 {name=l192 lab=vss}
T {SAH3 1u/0.45u: switch} 1300 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3300 0 0 {name=SAL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 3270 0 1 {name=l193 lab=ga3}
C {lab_pin.sym} 1700 3330 0 1 {name=l194 lab=lo}
C {lab_pin.sym} 1660 3300 0 0 {name=l195 lab=tb3}
C {lab_pin.sym} 1700 3300 0 1 {name=l196 lab=vss}
T {SAL3 1u/0.45u: switch} 1720 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3300 0 0 {name=SBL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 3270 0 1 {name=l197 lab=gb3}
C {lab_pin.sym} 2120 3330 0 1 {name=l198 lab=lo}
C {lab_pin.sym} 2080 3300 0 0 {name=l199 lab=trim_h[3]}
C {lab_pin.sym} 2120 3300 0 1 {name=l200 lab=vss}
T {SBL3 1u/0.45u: switch} 2140 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=SBH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 3570 0 1 {name=l201 lab=gb3}
C {lab_pin.sym} 20 3630 0 1 {name=l202 lab=hi}
C {lab_pin.sym} -20 3600 0 0 {name=l203 lab=tb3}
C {lab_pin.sym} 20 3600 0 1 {name=l204 lab=vss}
T {SBH3 1u/0.45u: switch} 40 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3600 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 3570 0 1 {name=l205 lab=vddh}
C {lab_pin.sym} 440 3630 0 1 {name=l206 lab=tb3}
C {lab_pin.sym} 400 3600 0 0 {name=l207 lab=trim_h[3]}
C {lab_pin.sym} 440 3600 0 1 {name=l208 lab=vddh}
T {MIP3 1u/0.45u: complement on vddh} 460 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3600 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 3570 0 1 {name=l209 lab=tb3}
C {lab_pin.sym} 860 3630 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l211 lab=trim_h[3]}
C {lab_pin.sym} 860 3600 0 1 {name=l212 lab=vss}
T {MIN3 0.5u/0.45u: complement on vddh} 880 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3600 0 0 {name=MTA4 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 1280 3570 0 1 {name=l213 lab=tailx}
C {lab_pin.sym} 1280 3630 0 1 {name=l214 lab=fold_b}
C {lab_pin.sym} 1240 3600 0 0 {name=l215 lab=ga4}
C {lab_pin.sym} 1280 3600 0 1 {name=l216 lab=tailx}
T {MTA4 32u/0.45u: weight 16} 1300 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3600 0 0 {name=MTB4 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 1700 3570 0 1 {name=l217 lab=tailx}
C {lab_pin.sym} 1700 3630 0 1 {name=l218 lab=fold_a}
C {lab_pin.sym} 1660 3600 0 0 {name=l219 lab=gb4}
C {lab_pin.sym} 1700 3600 0 1 {name=l220 lab=tailx}
T {MTB4 32u/0.45u: weight 16} 1720 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3600 0 0 {name=SAH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 3570 0 1 {name=l221 lab=ga4}
C {lab_pin.sym} 2120 3630 0 1 {name=l222 lab=hi}
C {lab_pin.sym} 2080 3600 0 0 {name=l223 lab=trim_h[4]}
C {lab_pin.sym} 2120 3600 0 1 {name=l224 lab=vss}
T {SAH4 1u/0.45u: switch} 2140 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=SAL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 3870 0 1 {name=l225 lab=ga4}
C {lab_pin.sym} 20 3930 0 1 {name=l226 lab=lo}
C {lab_pin.sym} -20 3900 0 0 {name=l227 lab=tb4}
C {lab_pin.sym} 20 3900 0 1 {name=l228 lab=vss}
T {SAL4 1u/0.45u: switch} 40 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3900 0 0 {name=SBL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 3870 0 1 {name=l229 lab=gb4}
C {lab_pin.sym} 440 3930 0 1 {name=l230 lab=lo}
C {lab_pin.sym} 400 3900 0 0 {name=l231 lab=trim_h[4]}
C {lab_pin.sym} 440 3900 0 1 {name=l232 lab=vss}
T {SBL4 1u/0.45u: switch} 460 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3900 0 0 {name=SBH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 3870 0 1 {name=l233 lab=gb4}
C {lab_pin.sym} 860 3930 0 1 {name=l234 lab=hi}
C {lab_pin.sym} 820 3900 0 0 {name=l235 lab=tb4}
C {lab_pin.sym} 860 3900 0 1 {name=l236 lab=vss}
T {SBH4 1u/0.45u: switch} 880 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3900 0 0 {name=MIP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 3870 0 1 {name=l237 lab=vddh}
C {lab_pin.sym} 1280 3930 0 1 {name=l238 lab=tb4}
C {lab_pin.sym} 1240 3900 0 0 {name=l239 lab=trim_h[4]}
C {lab_pin.sym} 1280 3900 0 1 {name=l240 lab=vddh}
T {MIP4 1u/0.45u: complement on vddh} 1300 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3900 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 3870 0 1 {name=l241 lab=tb4}
C {lab_pin.sym} 1700 3930 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1660 3900 0 0 {name=l243 lab=trim_h[4]}
C {lab_pin.sym} 1700 3900 0 1 {name=l244 lab=vss}
T {MIN4 0.5u/0.45u: complement on vddh} 1720 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3900 0 0 {name=MTAF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 3870 0 1 {name=l245 lab=tailx}
C {lab_pin.sym} 2120 3930 0 1 {name=l246 lab=fold_b}
C {lab_pin.sym} 2080 3900 0 0 {name=l247 lab=lo}
C {lab_pin.sym} 2120 3900 0 1 {name=l248 lab=tailx}
T {MTAF 2u/0.45u: fixed weight 1 at -dV, centres code 16} 2140 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4200 0 0 {name=MTBF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 4170 0 1 {name=l249 lab=tailx}
C {lab_pin.sym} 20 4230 0 1 {name=l250 lab=fold_a}
C {lab_pin.sym} -20 4200 0 0 {name=l251 lab=hi}
C {lab_pin.sym} 20 4200 0 1 {name=l252 lab=tailx}
T {MTBF 2u/0.45u: fixed weight 1 at +dV} 40 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=RDT w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4470 0 1 {name=l253 lab=vref}
C {lab_pin.sym} 0 4530 0 1 {name=l254 lab=hi}
T {RDT 0.5e-6 x 88e-6: divider top} 40 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 4500 0 0 {name=RDM w=0.5e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4470 0 1 {name=l255 lab=hi}
C {lab_pin.sym} 420 4530 0 1 {name=l256 lab=lo}
T {RDM 0.5e-6 x 17.2e-6: sets dV = 90 mV, step 1.60 mV} 460 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4500 0 0 {name=RDB w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4470 0 1 {name=l257 lab=lo}
C {lab_pin.sym} 840 4530 0 1 {name=l258 lab=vss}
T {RDB 0.5e-6 x 88e-6: divider bottom} 880 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4500 0 0 {name=CDH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4470 0 1 {name=l259 lab=hi}
C {lab_pin.sym} 1260 4530 0 1 {name=l260 lab=vss}
T {CDH 26e-6 x 26e-6: divider noise filter} 1300 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 4500 0 0 {name=CDL model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 4470 0 1 {name=l261 lab=lo}
C {lab_pin.sym} 1680 4530 0 1 {name=l262 lab=vss}
T {CDL 26e-6 x 26e-6: divider noise filter} 1720 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CPB[1:0] model=cap_cmim w=25.46e-6 l=25.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 1 {name=l263 lab=vddh}
C {lab_pin.sym} 0 4830 0 1 {name=l264 lab=pbias}
T {CPB[1:0] 25.46e-6 x 25.46e-6: pbias decoupling in two units} 40 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 4800 0 0 {name=CNB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 4770 0 1 {name=l265 lab=nbias}
C {lab_pin.sym} 420 4830 0 1 {name=l266 lab=vss}
T {CNB 26e-6 x 26e-6: nbias decoupling} 460 4740 0 0 0.2 0.2 {}
T {PMOS sources at L = 2 um mirror bias MP1 (0.81 uA/um), sinks at L = 2 um mirror bias MN3 (1.67 uA/um).} 0 5100 0 0 0.2 0.2 {}
T {Sizing at typical: gm6 = 7.5 mS, CL = 4.1 pF + 0.3 pF + 0.8 pF own and inn = 5.2 pF, Cc = 1.74 pF. (CL + Cc)/(gm6 Cc) = 0.53 kOhm cancels p2 only for C1 = 0. C1 = 0.9 pF (Cgs6 0.67 pF) moves p2 down, so Rz = 1/gm6 + 1/(Cc p2) = 1.1 kOhm, set to 1.17 kOhm by the loop and settle benches. Replica ratio M6:M11 = M7:M10R = 35, Rz gm6 = 8.3 to 8.8 over the corners.} 0 5400 0 0 0.2 0.2 {}
