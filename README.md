# baftia-wake

baftia-wake is a 20 kΩ transimpedance channel in SKY130 for the photodiode of a wrist-worn heart-rate
and SpO2 chip. It is a second-generation voltage conveyor (VCII) closed as a transimpedance amplifier:
photocurrent enters the low-impedance Y terminal, a class-AB regulated common-gate current buffer copies
it out of X into a res_high_po gain resistor, and a rail-to-rail follower drives Z. The channel sleeps
between LED pulses and wakes from full power-down under a small sequencer that holds Z at mid-rail for
a pin-set count of 8 MHz clock cycles.

```
 IN (Y) --[ cbuf: class-AB regulated CG ]--X--+--[ vbuf: RtR follower, loop from ZS ]--+-- OUT (Z)
 PD anode    RGO/RGI loop break            R_G 20k     Z/ZS loop break                 |  10k || 10p
             |                              |  HOLD switch X-VCM                       |  to board
 PD cathode -+------ VCM -------------------+                                             mid-rail
                      |
              [ vcm: unity-gain driver, VCMO/VCMS loop break ]
                      |
 [ ladder: VHIGH, MID, VLOW, power-down ]   [ bias: IREF 10 uA, cascode lines, pull-downs ]
        EN, HOLD, DRIVE <- wake_seq (SystemVerilog, 8 MHz CLK, HOLD_CYCLES pins) -> READY
```

RESULTS_TABLE

## Ports of the channel

| Pin | Kind | Function |
|---|---|---|
| IN | analog input | photodiode anode, held at VCM by the current buffer |
| VCM | analog output | buffered mid-rail, photodiode cathode and gain-resistor return |
| OUT | analog output | VCM + I(IN)·R_G into 10 kΩ ∥ 10 pF returned to the board's mid-rail |
| IREF | analog input | 10 µA reference current, sunk by the bias block |
| EN | logic input | 1 runs the channel, 0 is full power-down |
| HOLD | logic input | 1 ties X to VCM, so OUT follows mid-rail |
| DRIVE | logic input | 1 lets the follower drive OUT, 0 leaves OUT to the load |
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 °C |

The sequencer `rtl/wake_seq.sv` drives EN, HOLD and DRIVE from a request and raises READY once OUT
has settled:

| Signal | Behaviour, in cycles of CLK after the edge that samples EN_REQ high |
|---|---|
| EN | rises at that edge, falls at the first edge that samples EN_REQ low |
| HOLD | high in reset and power-down, falls HOLD_CYCLES cycles after EN (none for a count of 0) |
| DRIVE | rises 5 cycles after EN, or when HOLD falls if that is sooner |
| READY | rises 15 cycles after EN and at least 7 cycles after HOLD falls |

## Tools

The project needs ngspice 45 with XSPICE d_cosim and its Icarus Verilog bridge (ivlng), Icarus
Verilog, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
item listed in `signoff/pending`, each with its reason.

## Use

Set-up and the main job, the duty-cycled pulse through the whole channel at the typical corner:

    make pulse

The tests of the measurement code:

    make test

`make signoff` runs every configuration in `signoff/`, and `.ci/run` does all of this on a fresh
machine. The design-review runs are `make review-r1`, `make review-r4` and `make review-r8`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block per file: cbuf, vbuf, vcii, vcm, bias, ladder, and tia (the channel) |
| benches/ | ngspice decks and their fixtures |
| measure/ | the Python code that turns the decks' output into figures |
| rtl/, tb/ | the sequencer and its cosimulation wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with tests/cases |
| doc/ | design review and design failures |
