# baftia-wake

baftia-wake is a 20 kΩ transimpedance channel in SKY130 for the photodiode of a wrist-worn heart-rate
and SpO2 chip. It is a second-generation voltage conveyor (VCII) closed as a transimpedance amplifier:
photocurrent enters the low-impedance Y terminal, a class-AB regulated common-gate current buffer copies
it out of X into a res_high_po gain resistor, and a rail-to-rail follower drives Z. The follower is
closed from ZS in every region. An isolated NMOS pair drives a class-AB output between the ladder's taps,
the rail device MH7 joins the output above VHIGH, and below VLOW a PMOS pair takes the input and ML7
joins the output. The channel sleeps between LED pulses and wakes from full power-down under a small
sequencer that holds Z at mid-rail for a pin-set count of 8 MHz clock cycles.

```
 IN (Y) --[ cbuf: class-AB regulated CG ]--X--+--[ vbuf: follower, switched at VHIGH/VLOW ]--+-- OUT (Z)
 PD anode    RGO/RGI, PGO/PGI loop breaks  R_G 20k     Z/ZS loop break                        |  10k || 10p
             |                              |  HOLD switch X-VCM                              |  to board
 PD cathode -+------ VCM -------------------+                                                    mid-rail
                      |
              [ vcm: unity-gain driver, VCMO/VCMS loop break ]
                      |
 [ ladder: VHIGH, MID, VLOW, power-down ]   [ bias: IREF 10 uA, cascode lines, pull-downs ]
        EN, HOLD, DRIVE <- wake_seq (SystemVerilog, 8 MHz CLK, HOLD_CYCLES pins) -> READY
```

## Results

Every figure below comes from one run of `signoff run signoff/wake.toml` on the schematics: every
analog block as transistors, with junction areas and estimated wire loads, the sequencer cosimulated
in Icarus, and no layout yet. The run ended SIGNOFF OPEN, with every open item in `signoff/pending`.
Each row is in the unit of its limit. The swing rows run at 1.62 V at each process corner, and the
mismatch row runs 20 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| tz_slope | ≤ 5 % | 0.182 | 1.2 | 1.78 | 0.69 |
| tz_slope_mismatch | ≤ 5 % | worst of 20: 2.86 | | | |
| z_swing_low | ≤ 0.2 V | 0.0106 | 0.0086 | 0.0126 | 0.0166 |
| z_swing_high | ≤ 0.2 V | 0.0106 | 0.0104 | 0.0108 | 0.00913 |
| tz_bandwidth | ≥ 2 MHz | 6.26 | 6.32 | 4.6 | 5.64 |
| rgc_phase_margin | ≥ 45° | 62.4 | 64.6 | 63.6 | 59 |
| follower_phase_margin | ≥ 45° | 53.6 | 52.4 | 60.5 | 58.7 |
| vcm_phase_margin | ≥ 45° | 55.3 | 63.8 | 72.2 | 52.7 |
| wake_time | ≤ 2 µs | 1.51 | 1.45 | 1.53 | 1.52 |
| supply_active | ≤ 150 µA | 125 |  |  |  |
| supply_powerdown | ≤ 200 nA |  |  |  | 7.31 |
| function_typical | ≤ 5 % | 0.0591 |  |  |  |
| function_corners | ≤ 5 % | 0.0591 | 0.759 | 0.832 | 0.649 |
| noise | ≤ 6 nA (stretch) | 12.6 |  |  |  |
| hold_offset | ≤ 50 mV | 7.75 | 21.5 | 9.53 | 16.6 |
| ready_settled | ≤ 1 % | 0.00679 | 0.00201 | 0.0022 | 0.00606 |
| cbuf_headroom | ≥ 0 V |  | 0.0882 | 0.0338 |  |

Not measured yet: the model's bandwidth and THD rows, the sequencer's bench, reset test and flow
rows. The noise row is a stretch row and is missed. The pending list gives the reason for each.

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
Verilog, GNU make, Python 3 (numpy, scipy and pytest are installed into build/venv by `make setup`),
and `signoff`, the project's sign-off command. The layout needs Magic with the sky130A PDK under
`$PDK_ROOT` and a Python with the klayout module (`PYTHON_EXE`, by default /opt/eda/bin/python3). Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
item listed in `signoff/pending`, each with its reason.

## Use

Each of these two commands does its own set-up. The main job, the duty-cycled pulse through the
whole channel at the typical corner:

    make pulse

The tests of the measurement code:

    make test

The conveyor core's layout, drawn into build/layout/ (doc/layout.rst describes it), and its
picture doc/vcii.png:

    make layout
    make picture

`make signoff` runs every configuration in `signoff/`, and `.ci/run` does all of this on a fresh
machine. The design-review runs are `make review-r1`, `make review-r4` and `make review-r8`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block per file: cbuf, vbuf, vcii, vcm, bias, ladder, and tia (the channel) |
| benches/ | ngspice decks and their fixtures |
| measure/ | the Python code that turns the decks' output into figures |
| rtl/, tb/ | the sequencer and its cosimulation wrapper |
| layout/ | the conveyor core's layout script and its picture script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with tests/cases |
| doc/ | design review, design failures and the layout |
