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

Every figure in the table comes from one run of `signoff run signoff/wake.toml`, the one that CI
makes. Each channel bench simulates the whole channel in ngspice with the conveyor core `vcii`
extracted from its layout (capacitance only) and the mid-rail driver, the bias block, the ladder and
the channel's own devices as schematics with junction areas and estimated wire loads. signoff labels
such a mixed netlist "schematic" in its own table. The sequencer is cosimulated in every wake. A
mismatch row gives the worst of 20 fixed-seed samples at tt, and the swing rows run at 1.62 V at
each process corner. ff_cold (ff, 1.98 V, -20 C, res and cap low) is a corner of the project's own,
kept from the crossings of the ranges (doc/crossings.rst).

The model rows compare the Verilog-A model with the extracted channel at each corner, from block
runs of the transistors at that corner. The last column gives the model's own figure at tt for the
rows that the model bench also measures on the model. The sequencer's rows run once: its bench
around the model at typical parameters, its timing on the routed layout at the slow (ss, 1.60 V,
100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate, shown in the tt column.

@@TABLE@@

The run ended SIGNOFF OPEN, and every item that it left open is in `signoff/pending` with its
reason:

- cbuf_headroom has no value on the extracted core, because the extraction renumbers the devices and
  the bench probes them by name. `make review-r1` runs the same bench on the schematic, whose
  operating point a capacitance-only extraction leaves unchanged, and reads 0.043 V at ss_cold and
  0.031 V at ss_hot.
- noise, a stretch row, is missed. The breakdown in doc/datasheet.rst shows why.
- model_thd, a stretch row, is missed at ss_hot, where the transimpedance is least linear.

The core's own configuration, `signoff run signoff/vcii.toml`, ends SIGNOFF PASS: zero DRC errors in
KLayout and Magic, an LVS match of 99 devices and 20 ports, 33,713 µm², and core_dc's slope error on
the extracted core within the limit at every corner. doc/datasheet.rst is the channel's datasheet.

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
and pytest are installed into build/venv by `make setup`, and matplotlib by `make datasheet`), and
`signoff`, the project's sign-off command. The layout needs Magic with the sky130A PDK under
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

The channel's Verilog-A model, compiled by OpenVAF into build/model/ and loaded by ngspice as OSDI:

    make model

`make signoff` runs every configuration in `signoff/`, and `.ci/run` does all of this on a fresh
machine. `make datasheet` then draws the datasheet's curves and writes its table from that run's
folder. The design-review runs are `make review-r1`, `make review-r4` and `make review-r8`. These
longer runs stay outside CI, and each writes its result into doc/:

| Target | Run | Result |
|---|---|---|
| `make crossings` | each block's bench at the crossings of the supply, temperature and passive ranges that the sign-off corners leave out | doc/crossings.rst |
| `make hold-sweep` | the wake bench at every hold count from 0 to 15 and every corner | doc/hold_sweep.rst |
| `make model-defaults` | the model bench at tt, whose parameters become the model's defaults | model/wake_tia.va |

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block per file: cbuf, vbuf, vcii, vcm, bias, ladder, and tia (the channel) |
| benches/ | ngspice decks and their fixtures |
| measure/ | the Python code that turns the decks' output into figures |
| model/ | the channel's Verilog-A model, its bench and the fits that set its parameters |
| rtl/, tb/ | the sequencer, its cosimulation wrappers, its scoreboard, its reset test and the runner of its bench |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and timing step |
| layout/ | the conveyor core's layout script and its picture script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with tests/cases |
| doc/ | datasheet, design review, design failures, the layout, the sequencer's bench, the crossings and the hold sweep, with the scripts that write their tables and curves |
