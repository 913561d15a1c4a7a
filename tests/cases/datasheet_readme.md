# ikatank

A README with the two sections that the datasheet reads.

## 1. Block diagram

```
   OUTP, OUTN <--> osc_core <-- tail_dac <-- cal_fsm <-- EN, CLK
                      ^
                      +-- tune_bias <-- VTUNE
```

## 4. Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal |
| EN | input | high runs the oscillator |
| CLK | input | 32 MHz calibration clock |
| B[2:0] | input | band code |
| VTUNE | input | fine tuning, 0.2 V to 1.6 V |
| VCM_REF | input | output common-mode reference |
| VPK_REF | input | amplitude reference |
| IREF | input | 20 uA reference current |
| OUTP, OUTN | inout | tank nodes |
| LOP, LON | output | LO outputs |
| CODE[4:0] | output | tail code |
| DONE | output | calibration finished |

## 5. Layout of the repository

Not read.
