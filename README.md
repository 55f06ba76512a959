# almond-track: second-order CT delta-sigma modulator on SKY130

A second-order, 1-bit continuous-time delta-sigma modulator for the baseband of a
low-IF receiver, on the sky130A kit with 1.8 V devices (1.62 to 1.98 V, -40 to 85 C).
It runs at 32 MHz for a 500 kHz channel and at 8 MHz with a quarter of the bias for
a 125 kHz channel, both at an oversampling ratio of 32, with a full scale of +-1 V
differential. Its quantizer and DAC delay is half a clock period, and ELD tracking
compensation puts back the feedback charge that the late DAC edge loses.

## How it works

```
          R_IN           C1                R_12          C2
 INP/INN --/\/\--+---||---+        +--------/\/\--+---||---+
                 |        |        |              |        |
                 +-[opamp1]--------+              +-[opamp2]-----+---> StrongARM --> SR latch --> Q
                 |   ^                            |   ^          |        ^
    R_G (T) <----|---|----------------------------|---|----------+       CLK
                 |   |                            |   |
  rdac: R_D1 ----+   |                 R_D2 ------+   |         Q --> delay line (testbench) --> D
  ccnet: C_C1, R_C1 -+                 C_C2, R_C2 ----+         D --> rdac, control generator (clg)
                                                                clg --> ccsw: charge, dump, clear
```

Two fully differential active-RC integrators form a CIFB loop. The NRZ resistor DAC
feeds the decision back into both virtual grounds, and a resistive T from the second
integrator's output into the first one's input places the NTF zeros near the band
edge over root three. A StrongARM comparator samples the second integrator at the
rising CLK edge. Its decision leaves at Q, passes the delay line, and returns at D,
where it drives the DAC and the control generator.

While the delay lasts, the DAC still applies the old decision. In a cycle where the
decision changes, each path therefore loses the area 2 I_DAC t_d. Each path has a
floating capacitor C_C that a steered PMOS source and NMOS sink charge at twice the
DAC current for as long as the window (CLK high, decision not yet changed) is open.
When D arrives, the dump switches connect C_C through R_C to that path's virtual
grounds until the next rising edge, which restores exactly the lost charge. When the
decision did not change, C_C is cleared while CLK is low. Both paths restore exactly
the lost area (no extra charge on path 2).

| Coefficient | Ideal | Realised by (fast mode, per side) |
|---|---|---|
| a1, outer feedback | 1 | R_IN = R_D1 = 25 k, C1 = 12 pF |
| a2, inner feedback | 1.5 | R_D2 = 125 k, C2 = 3 pF |
| c1, interstage | 1 | R_12 = 26.04 k |
| g, resonator | 0.0032 | T network, 579 k effective |
| RC products | | 33 % above the ideal coefficients |

Every bank switches by four with RATE, so each RC product times the clock rate is
the same in both modes. The rate switch sits at the virtual-ground end of every bank.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| INP, INN | input | VCM +- 0.5 V at full scale | analog input |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references |
| VCM | input | 0.9 V | common-mode reference |
| IB1, IB2 | input | 20 uA fast, 5 uA slow, into the pin | op-amp bias |
| IB3 | input | (VREFP - VCM)/R_B into the pin, R_B = 25 k fast, 100 k slow | compensation current reference |
| CLK | input | 32 or 8 MHz, 65 % high | sampling clock |
| RATE | input | 1 fast, 0 slow | selects the resistor banks |
| RST_N | input | low active | clears the control generator |
| Q | output | logic | decision, to the delay line |
| D | input | logic | delayed decision, to DAC and control generator |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V | tied in the testbenches |
