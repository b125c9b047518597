# padchop datasheet

padchop is a capacitance-to-digital converter for a differential MEMS pressure sensor, delivered as transistor-level IP on SKY130 with a SystemVerilog sequencer. It converts a 0.3 pF span on a sensor of 4.5 to 5.5 pF into a one-bit stream at 60 kHz, whose density balances the sensor's change against on-chip reference capacitors. The integrator is a first-order charge-balancing loop whose OTA is chopped at 30 kHz, so its offset and flicker noise leave the 10 Hz signal band while the integrating capacitors stay outside the choppers. A 7-bit trim array cancels the sensor's baseline.

## Block diagram

```
 EXS --||-- CS = CB + dC (sensor)                    CINT 25 pF
 EXR --||-- CR (sensor)          P2              +------||------+
 EXT --||-- CT (trim, 7 bit)  +--/-- SP ---------+  +--------+  |
 FB  --||-- CREF + CHR        |       CK 34 pF --+--| CH1    |--+-- ON --+
 PLATE-||-- CO             SNS--/-- VCM (tie)       |  OTA   |           +--> comparator --> COMP
            (all on SNS)      |       CK 34 pF --+--| CH2    |--+-- OP --+
                              +--/-- SN ---------+  +--------+  |
                                 P1              +------||------+
                                                     CINT 25 pF

 sequencer: CLK 960 kHz -> P1 P2 PLATE FB CHOP STROBE RSTI; COMP -> FB, count
 bias: constant-gm beta multiplier -> 1 uA to the OTA and 1 uA to the comparator
```

| Block | Content |
|---|---|
| excite | plate drivers on VREF behind level shifters, CREF (0.3 pF), CHR (0.6 pF), CO (0.3 pF), the transfer switches and the sense-node tie |
| trim | seven binary groups of 2.065 um cap_mim_m3_1 units (9.8 fF typical) |
| ota | input chopper, two-stage fully differential Miller OTA, resistive-sense CMFB, output chopper (the drawn core) |
| integrator | the OTA, CINT, the anchors CK from each summing node to VCM, the reset switches |
| comparator | preamplifier, StrongARM latch, set-reset latch |
| bias | constant-gm beta multiplier on res_high_po with start-up |
| sequencer | phases, chop, feedback bit and the count of ones (rtl/sequencer.sv) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.5 V plate reference |
| VCM | input | 0.75 V common-mode reference |
| SNS | analog | sensor common electrode |
| EXS, EXR | output | drives of the sensor plate CS and of the sensor's reference plate CR |
| T0 to T6 | input | trim code, T0 the least significant bit |
| P1, P2, PLATE, FB, CHOP, STROBE, RSTI | input | phases from the sequencer |
| COMP | output | comparator decision to the sequencer |

| Sequencer port | Direction | Description |
|---|---|---|
| clk | input | 960 kHz |
| rst_n | input | asynchronous reset, active low |
| comp | input | from COMP |
| chop_en | input | low holds CHOP still (unchopped mode) |
| p1, p2, plate, fb, chop, strobe, rst_int | output | to the analog pins of the same names (rst_int to RSTI) |
| count[15:0] | output | ones in the bitstream since reset |
| valid | output | high for one clock at each decision |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| VREF | 1.5 V |
| VCM | 0.75 V, driven through 100 ohm with 10 nF on the board in every testbench |
| Clock | 960 kHz |
| Sensor baseline CB | 4.5 to 5.5 pF |
| Sensor span dC | 0 to 0.3 pF |
| Sensor reference CR | 4.5 pF |
| Electrode parasitic on SNS | 1 pF, with 1 pF on each of EXS and EXR |

VCM must be quiet. The tie samples it four times a frame and the anchors pass it to the summing nodes, so its sampled noise must stay below about 6 uV rms at 85 C for its in-band term to stay under 1 aF.

## Electrical characteristics

RESULTS_TABLE

## Frame timing

A frame is 16 clocks and makes one decision.

| Clock | P2 | P1 | Tie | PLATE | Event |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | A | CHOP toggles, FB takes the decision of clock 15 |
| 1 | 0 | 0 | 1 | A | the OTA settles after the chop swap |
| 2 to 7 | 1 | 0 | 0 | A, then B from clock 3 | SNS on SP |
| 8 | 0 | 0 | 1 | B | SNS dumps its sample into VCM |
| 9 to 14 | 0 | 1 | 0 | B, then A from clock 10 | SNS on SN |
| 15 | 0 | 0 | 1 | A | STROBE |

Each frame moves a differential charge of 2 VREF (CS + CO - CR - CT - FB (CREF + CHR)) into the integrator. With the trim code that cancels the baseline, the mean of FB is (dC + CO) / (CREF + CHR), so 0.15 pF gives a density of 0.5 and the span maps to densities of 0.33 to 0.67. RSTI holds the integrator in reset from rst_n low until two frames after its release, and the sense node is tied to VCM meanwhile.

## Trim procedure

The trim code is found with the sensor at the pressure that is to read as the bottom of the span (dC = 0), where the ideal density is CO / (CREF + CHR) = 1/3. The code is written with rst_n low, or rst_n is pulsed for at least one clock after each write, because the integrator keeps whatever charge a wrong code has piled up. The density is then read from count over a whole number of decisions, and the code whose density lies nearest the ideal is kept. A binary array with mismatch need not be monotonic, so the codes on either side of the best are tried as well. With the nearest code the residual baseline is at most half a step, which is 5.95 fF (1.98% of the span) at the high-capacitance corner.

## Power sequencing

VREF may be present while VDD is down. The plate drivers and the trim pass devices take their gates from latching level shifters on VREF, so VREF draws less than 1 uA with VDD anywhere from its corner value down to 0 V. VCM must not be present while VDD is down, because the n-wells of the mid-rail transmission gates sit on VDD and VCM then feeds VDD through them (7 to 34 uA with VDD at 0 V). On a chip VCM is normally derived from VDD. The trim code must not change while VDD is below its range, because the trim level shifters cannot flip there.

## Curves

CURVES

## Limits of what was simulated

LIMITS
