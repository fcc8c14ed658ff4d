# rivet-sampler

rivet-sampler is a 10-bit, 5 MS/s successive-approximation ADC hard macro on
IHP SG13G2 with its own unity-gain input driver. It serves the monitoring
channel of an optical-link transceiver, where laser bias, received power and
die temperature share one converter. The driver and the sampling switch run
from VDDH (3.0 to 3.6 V, sg13_hv devices), the CDAC, comparator and SAR
control from VDD (1.08 to 1.32 V, sg13_lv devices), over -40 to 105 C. Full
scale is 0 to 1.0 V from a bench reference (VREF), and the driver's specified
input range is 0.15 to 1.0 V.

## 1 Block diagram

The signal path is shown below. Sampling is on the CDAC top plate, and the
comparator compares the top plate with VCM = 0.55 VREF.

```
          VDDH (sg13_hv)                              VDD (sg13_lv)
       +------+  pbias,nbias  +------------------+
       | bias |-------------->| driver           |  trim_h[4:0]  +------------------+
       +------+               | two-stage Miller |<--------------| level_shifter x5 |<-- TRIM[4:0]
VIN --[1 kOhm]--------------->|inp   out|--+     |               +------------------+
                              |inn <-----+ |     |
                              +------------------+
                                           | out          sample_h, sample_hb
                                   +---------------+   +---------------+
                                   | sample_switch |<--| level_shifter |<-- sample
                                   +---------------+   +---------------+
                                           | top
             VREF --+--------------+-------+-----------------+
                    |  cdac        | top plate      vcm      |
                    |  1024 Cu     +------> comparator <-----+ (9:11 rppd divider)
                    |  bit[9:0] <------+        | NOR(CLK, sample)
                    +--------------+   |        v dec
                                    +---------------------------+
                           CLK ---->| sar_ctrl (SystemVerilog)  |--> DOUT[9:0], VALID
                          RST_N --->|                           |
                                    +---------------------------+
```

