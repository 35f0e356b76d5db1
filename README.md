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

Each figure below is "extracted (schematic)". The extracted figure comes from one run of `signoff
run signoff/wake.toml`, in which the conveyor core `vcii` is extracted from its layout (capacitance
only) and the mid-rail driver, the bias block, the ladder and the channel's own devices are
schematics with junction areas and estimated wire loads. signoff labels such a mixed netlist
"schematic" in its own table. The figure in brackets comes from `signoff sim signoff/wake.toml ...
--schematic`, the same benches with the core's schematic. The sequencer is cosimulated in Icarus in
both. The run ended SIGNOFF OPEN, with every open item in `signoff/pending`. The swing rows run at
1.62 V at each process corner, and the mismatch rows run 20 fixed-seed samples at tt. ff_cold (ff,
1.98 V, -20 C, res and cap low) is a corner of the project's own, kept from the crossings of the
ranges (doc/crossings.rst).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| tz_slope (%) | ≤ 5 | 0.87 (0.87) | 2.17 (2.17) | 2.92 (2.92) | 0.19 (0.20) | 0.07 (0.07) |
| tz_slope_mismatch (%) | ≤ 5 | worst of 20: 3.86 (2.53) | | | | |
| z_swing_low (V) | ≤ 0.2 | 0.008 (0.008) | 0.006 (0.006) | 0.008 (0.008) | 0.012 (0.012) | 0.007 (0.007) |
| z_swing_high (V) | ≤ 0.2 | 0.011 (0.011) | 0.011 (0.011) | 0.011 (0.011) | 0.011 (0.011) | 0.011 (0.011) |
| tz_bandwidth (MHz) | ≥ 2 | 4.06 (4.10) | 3.97 (4.01) | 2.91 (2.96) | 3.93 (3.98) | 5.62 (5.60) |
| rgc_phase_margin (°) | ≥ 45 | 49.1 (54.1) | 47.5 (52.2) | 51.8 (55.3) | 52.3 (56.5) | 47.1 (53.1) |
| follower_phase_margin (°) | ≥ 45 | 72.3 (74.3) | 62.8 (64.5) | 76.0 (78.0) | 72.7 (76.8) | 60.3 (64.3) |
| vcm_phase_margin (°) | ≥ 45 | 65.0 (64.0) | 67.9 (64.5) | 74.9 (73.7) | 59.6 (60.6) | 58.7 (58.3) |
| wake_time (µs) | ≤ 2 | 1.42 (1.32) | 1.47 (1.36) | 1.48 (1.38) | 1.42 (1.37) | 1.40 (1.32) |
| supply_active (µA) | ≤ 150 | 135.7 (135.7) | | | | |
| supply_powerdown (nA) | ≤ 200 | | | | 7.9 (7.8) | |
| function_typical (%) | ≤ 5 | 0.73 (0.73) | | | | |
| function_corners (%) | ≤ 5 | 0.73 (0.73) | 1.70 (1.70) | 1.99 (1.99) | 0.13 (0.14) | 0.06 (0.05) |
| noise (nA, stretch) | ≤ 6 | 10.9 (10.9), missed | | | | |
| hold_offset (mV) | ≤ 50 | 7.8 (8.0) | 25.6 (21.5) | 8.8 (8.7) | 21.2 (19.2) | 8.6 (8.8) |
| ready_settled (%) | ≤ 1 | 0.004 (0.002) | 0.004 (0.003) | 0.018 (0.013) | 0.002 (0.002) | 0.0002 (0.0004) |
| cbuf_headroom (V) | ≥ 0 | | no value (0.043) | no value (0.031) | | |
| tz_peaking (dB) | ≤ 2.3 | 0.42 (0.43) | 0.38 (0.37) | 0.28 (0.29) | 0.61 (0.63) | 0.63 (0.65) |
| follower_handover_step (mV) | ≤ 3 | 0.001 (0.001) | 0.005 (0.005) | 0.003 (0.003) | 0.008 (0.008) | 0.007 (0.007) |
| follower_handover_step_mismatch (mV) | ≤ 3 | worst of 20: 0.50 (0.58) | | | | |
| pulse_clear_of_vhigh (V) | ≥ 0.1 | 0.23 (0.23) | 0.28 (0.28) | 0.31 (0.31) | 0.17 (0.17) | 0.15 (0.15) |

The extracted core gives no value for cbuf_headroom, because its devices are renumbered and the
bench probes them by name. `make review-r1` runs that bench on the schematic, whose operating point
a capacitance-only extraction leaves unchanged, and the pending list carries the row with its
reason. The core's own configuration, `signoff run signoff/vcii.toml`, ends SIGNOFF PASS: zero DRC
errors in KLayout and Magic, an LVS match of 99 devices and 20 ports, 33,713 µm², and core_dc's slope
error on the extracted core of 0.87, 2.17, 2.92 and 0.19 % at tt, ss_cold, ss_hot and ff_hot.

The sequencer's bench `seq_bench` (doc/sequencer.rst) runs once, with the sequencer in Verilator
around the channel's Verilog-A model at its typical parameters, and with an Icarus reset test. Run
alone by `signoff sim signoff/wake.toml seq_bench`, it gave 0 failures in 6453 checks and 0 unknown
outputs (rows sequencer_bench and sequencer_reset). The whole run above predates this bench.


Not measured yet: the model's bandwidth and THD rows. The noise row is a stretch row and is missed. The pending list gives the reason for each.

### Sequencer layout

The sequencer is synthesised, placed and routed on sky130hd by the stock OpenROAD flow
(`flow/run.sh`), then timed on the routed layout with its extracted parasitics at the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners, one corner at a time, with a 5%
early and late derate. The figures below come from `signoff sim signoff/wake.toml seq_flow`, which
ran in about a minute. The seq_flow bench has not been run inside a whole `signoff run` yet.

| Row | Limit | slow | fast | Result |
|---|---|---|---|---|
| sequencer_setup_slack (ns) | ≥ 0 | 72.00 | 73.96 | 72.00 |
| sequencer_hold_slack (ns) | ≥ 0 | 0.430 | 0.142 | 0.142 |
| sequencer_route (violations) | 0 | | | 0 (routing DRC 0, antenna 0) |

The layout holds 133 cells (13 registers, 17 timing-repair buffers, 4 clock buffers and 30 tap cells,
fill apart) in a 2,387 µm² core of a 60 µm square die. The worst hold path is the removal check of
RESET_N at the fast corner. The flow's own KLayout DRC and LVS of the GDS were not run.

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

The project needs ngspice 45 with XSPICE d_cosim, its Icarus Verilog bridge (ivlng) and its vlnggen
script, Icarus Verilog, Verilator 5 with a C++ compiler, OpenVAF, GNU make, Python 3 (numpy, scipy
and pytest are installed into build/venv by `make setup`), and `signoff`, the project's sign-off
command. The layout needs Magic with the sky130A PDK under
`$PDK_ROOT` and a Python with the klayout module (`PYTHON_EXE`, by default /opt/eda/bin/python3).
The sequencer's flow needs OpenROAD and Yosys (with its built-in slang frontend) on the path and the
OpenROAD-flow-scripts with their sky130hd platform under `$FLOW_HOME`. Only a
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

The sequencer's layout, through the same script that the seq_flow bench runs, into build/flow/:

    make flow

`make signoff` runs every configuration in `signoff/`, and `.ci/run` does all of this on a fresh
machine. The design-review runs are `make review-r1`, `make review-r4` and `make review-r8`.
`make crossings` runs each block's bench once at the crossings of the supply, temperature and
passive ranges that the sign-off corners leave out, outside CI, and writes doc/crossings.rst.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block per file: cbuf, vbuf, vcii, vcm, bias, ladder, and tia (the channel) |
| benches/ | ngspice decks and their fixtures |
| measure/ | the Python code that turns the decks' output into figures |
| rtl/, tb/ | the sequencer, its cosimulation wrappers, its scoreboard, its reset test and the runner of its bench |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and timing step |
| layout/ | the conveyor core's layout script and its picture script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with tests/cases |
| doc/ | design review, design failures, the layout and the crossings |
