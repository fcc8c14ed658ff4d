* Driver output stage as the finger merge writes it, with a split output
* device, a device of the same model elsewhere and one on the wrong gate
.subckt bias vddh vss pbias nbias
X1 pbias pbias vddh vddh sg13_hv_pmos w=10u l=2u ng=2
.ends bias
.subckt driver vddh vss vref inp inn out pbias nbias trim_h[4] trim_h[3] trim_h[2] trim_h[1] trim_h[0]
X8 tail pbias vddh vddh sg13_hv_pmos ad=2.6e-11 pd=1.5e-04 as=2.3e-11 ps=1.2e-04 w=1.2e-04 l=2u pre_layout=0 ng=12
X10 out pbias vddh vddh sg13_hv_pmos ad=8.9e-11 pd=4.9e-04 as=8.2e-11 ps=4.5e-04
+ w=4.0e-04 l=2u pre_layout=0 ng=36
X12 vddh pbias out vddh sg13_hv_pmos w=4.4e-05 l=2u pre_layout=0 ng=4
X13 out za vddh vddh sg13_hv_pmos w=3e-05 l=0.45u ng=4
X16 vss o1 out vss sg13_hv_nmos w=1.0e-03 l=0.45u pre_layout=0 ng=70
X98 out cz cap_cmim l=24.04u w=24.04u
.ends driver
