# lipwmfront

lipwmfront is a light-to-time front end for the photodiode of a wearable
fluorescence patch, on IHP SG13G2 sg13_lv devices at 1.2 V. One channel turns
a diode current of 100 pA to 10 nA into a pulse width and a 16-bit code at
8 MHz. The photodiode node is reset to the gate-source voltage of a sensing
transistor and then discharged by the photocurrent. The conversion ends when
pd has fallen by n·UT·ln(I_RST/I_INT), a swing set by the ratio of two bias
currents (33 here), so the threshold of the sensing transistor and the
absolute gain of the mirror cancel. Between conversions the channel sleeps
and draws only leakage.

```
              vdda                                    clk (8 MHz), rst_n, start
               |                                               |
  ibias --> lpw_mirror --- detector bias ---> lpw_detector --trip--> lpw_control --> code[15:0], valid,
               |  I_INT, or I_RST while boost        ^                   |           timeout, pw
               v                                     |                   |
  pd --+--- lpw_switch (rst) ---+--------- vc -------+        lpw_driver <-- rst_sw, boost_sw, sleep
       |                        |                               |
       +-- gate  lpw_sense  drain                               +--> rst, boost, sleep (both polarities)
                 source = vss
```

| block | file | function |
|---|---|---|
| lpw_sense | spice/lpw_sense.sp | NMOS common source (3.5/0.13 um), gate on pd, drain on vc |
| lpw_switch | spice/lpw_switch.sp | two NMOS in series, middle node pulled to vdda while off |
| lpw_mirror | spice/lpw_mirror.sp | PMOS mirror of 4/4 um units: I_INT always on, 32 boost units behind one drain switch, the detector's starving leg, and the devices that cut it from ibias in sleep |
| lpw_detector | spice/lpw_detector.sp | starved first stage and a starved second stage, vc to trip, held while rst is high |
| lpw_driver | spice/lpw_driver.sp | buffers for rst, boost and sleep, both polarities; sleep forces the reset |
| lpw_core | spice/lpw_core.sp, layout/lpw_core.py | sense, switch, mirror and detector, with pd_gate and pd as two pins; drawn |
| lipwmfront | spice/lipwmfront.sp | the analog channel: lpw_core and lpw_driver |
| lpw_control | rtl/lpw_control.sv | sequencer with sleep, wake and the boost window, trip synchroniser, 16-bit counter, under-range (timeout) and over-range flags |
| lpw_model | model/lpw_model.sv | real-number model of lipwmfront, fitted at each corner from block runs of lpw_core |

## Results

The tables below are signoff's own, copied from the whole run that CI makes
(`make signoff`). lpw_core is drawn, so every bench of
signoff/lipwmfront.toml simulates its extracted layout (Magic's capacitance
extraction, signed off by signoff/lipwmfront_core.toml with DRC and LVS).
lpw_driver and the level of lipwmfront stay schematic, with junction areas
and estimated wire loads. signoff marks a figure "met on the schematic" as
soon as any cell of its bench is simulated from SPICE, and every analog bench
contains lpw_driver, so those figures come from the extracted lpw_core driven
by the schematic lpw_driver. The model bench compares lpw_model, fitted at
each corner from block runs of the extracted core, with the channel on
transistors. trip's edge is timed by the edge bench alone, which drives pd
from a source at the slopes of 100 pA and 10 pA with short steps across the
edge, because the benches whose steps follow pd cannot time it. The logic
bench runs lpw_control with the model in Icarus, and the flow rows come from
the stock OpenROAD flow, the controller's energy and leakage included, from
a gate-level simulation of the routed netlist read into OpenSTA's
report_power. doc/datasheet.rst sets the
figures of the same run beside those of the schematic, per corner, and
signoff/pending lists what stays open.

<!-- results table: begin -->

Copied by `make readme` from signoff's spec/table.md of `make signoff` at commit d71a915.

build/signoff/lipwmfront/spec/table.md (verdict SIGNOFF OPEN):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I times conversion time at 1 nA | at least 80, at most 160 | 121.66 | fC | tt | 121.66 | 121.66 | met on the schematic |
| worst deviation of I times conversion time from its 1 nA value, 100 pA to 10 nA | at most 5 | 3.4052 | % | ss_1p08v_0c | 2.9166 | 3.4052 | met on the schematic |
| sigma of the swing over its mean, untrimmed | at most 0.02 | 0.0075942 |  | tt, sigma/mean of 40 samples | 0.0075942 | 0.0075942 | met on the schematic |
| noise at pd with reset kT/C, 1 Hz to 100 kHz, estimated from .noise | at most 500 | 156.2 | uV | ff_1p32v_70c | 103.5 | 156.2 | met on the schematic |
| worst difference of two channel codes at 10 nA from the model's | at most 2 | 1 | counts | ss_1p08v_0c | 0 | 1 | met |
| mean vdda current at 1 nA on transistors | at most 1000 | 192.81 | nA | tt | 192.81 | 192.81 | met on the schematic |
| model conversion time at 1 nA against the transistors | at most 3 | 0.4685 | % | tt | 0.36889 | 0.4685 | met |
| code at 1 nA, that is 80 to 160 fC at 8 MHz | at least 640, at most 1280 | 978 | counts | tt | 978 | 978 | met on the schematic |
| second code at 10 nA | at least 48, at most 200 | 86 | counts | ss_1p08v_0c | 86 | 111 | met on the schematic |
| phase margin of the reset loop | at least 60 | 81.362 | deg | ss_1p08v_0c | 81.362 | 95.516 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with 5 % derate | at least 0 | 31.055 | ns | tt | 31.055 | 31.055 | met |
| worst hold slack at the slow and fast corners with 5 % derate | at least 0 | 0.1144 | ns | tt | 0.1144 | 0.1144 | met |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| as linearity, down to 10 pA | at most 5 | 0.8736 | % | tt | 0.8736 | 0.8736 | met on the schematic (stretch) |
| as noise, to the lower bound | at most 300 | 156.2 | uV | ff_1p32v_70c | 103.5 | 156.2 | met on the schematic (stretch) |
| g_m/I_D of the sensing transistor at I_RST over its value at I_INT | at least 0.85 | 0.87385 |  | ss_1p08v_0c | 0.87385 | 0.92013 | met on the schematic |
| linearity from 100 pA to 10 nA over mismatch, mean plus three sigma | at most 5 | 3.2277 | % | ff_1p32v_70c, 3sigma of 40 samples | 2.5449 | 3.2277 | met on the schematic |
| trip's 10 to 90 % rise, the worse of the 100 pA and 10 pA slopes | at most 10 | 56068 | ns | ff_1p32v_70c | 9581.4 | 56068 | missed on the schematic |
| lpw_control's energy for one 1 nA conversion from a wake, typical library | at most 1000 | 810.31 | pJ | tt | 810.31 | 810.31 | met |
| lpw_control's leakage, typical library | at most 50 | 42.766 | nW | tt | 42.766 | 42.766 | met |
| over-range flag of a conversion at 2 uA on transistors | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| under-range flag of the same conversion | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| mean vdda current over the 1 nA cycle on transistors, reset included | at most 250 | 217.35 | nA | ff_1p32v_70c | 189.13 | 217.35 | met on the schematic |
| mean vdda current over the second 10 nA cycle, reset included | at most 1000 | 555.41 | nA | ff_1p32v_70c | 483.8 | 555.41 | met on the schematic |
| mean vdda current asleep, the worse of the dark and 10 nA, with the reference sinking | at most 10 | 9.8873 | nA | ff_1p32v_70c | 0.091185 | 9.8873 | met on the schematic |
| mean vdda current at ten 1 nA conversions a second, each from a wake, asleep between them | at most 2 | 1.08 | nA | tt | 1.08 | 1.08 | met on the schematic |
| ten times the 10 nA code against the 1 nA code, channel bench | at least -5, at most 5 | 2.2495 | % | tt | 1.9284 | 2.2495 | met on the schematic |
| first conversion after a wake against the next one, at 1 nA, from rst_sw to trip | at least -0.5, at most 0.5 | -0.0032273 | % | ss_1p08v_0c | -0.0032273 | 7.3414e-05 | met on the schematic |

build/signoff/lipwmfront_core/spec/table.md (verdict SIGNOFF PASS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the reset loop of lpw_core alone | at least 60 | 81.36 | deg | ss_1p08v_0c | 81.36 | 95.516 | met |
| area of the drawn core, so that four channels fit a 60 um column pitch | at most 3600 | 2597.1 | um2 | the bounding box of lpw_core | 2597.1 | 2597.1 | met |

<!-- results table: end -->

## Running

The main job runs the whole channel, on transistors with lpw_control in
Icarus through d_cosim, at the typical corner and prints its codes:

    make channel

The tests build everything, run `signoff run` on every configuration in
signoff/ and the Python tests:

    make test

One bench at one corner: `make bench BENCH=transfer CORNER=ss_1p08v_0c`.
The logic bench (`make bench BENCH=logic`) runs lpw_control with the model
in Icarus, and the flow bench (`make bench BENCH=flow`, or `make flow`) takes
lpw_control through the stock OpenROAD flow. After a whole run,
`make readme` copies signoff's result tables into this file, and
`make wiring` prints the extracted wiring capacitance of the core's main
nets.

Longer jobs, run outside CI, whose results are committed:

| target | what it does | writes |
|---|---|---|
| `make layout` | draws lpw_core and its picture | build/gds/lpw_core.gds, doc/lpw_core_layout.png |
| `make flow-picture` | picture of lpw_control after the flow | doc/lpw_control_layout.png |
| `make crossings NETLIST=extracted` | transfer and reset_loop at the five crossings of the corner ranges, swing at the two outer corners (about ten minutes) | doc/crossings_NETLIST.rst |
| `make model-corners` | the model bench at the three corners (about seven minutes) | model/corners/CORNER.params |
| `make transfer-curve` | the model's I·Δt from 10 pA to 10 nA at the three corners | doc/records/transfer_curve.csv |
| `make histogram` | the model's codes of 1,000 conversions at 1 nA | doc/records/histogram_1n.csv |
| `make schematic-run` | the rows on the schematic of lpw_core | build/runs/schematic |
| `make datasheet` | the datasheet's tables and plots from a whole run, the schematic run and the records | doc/datasheet.rst, doc/datasheet_*.png |

## Sign-off

The project needs `signoff` (the sign-off tool of this machine), ngspice 45,
Icarus Verilog 13, KLayout, Magic, Netgen, Yosys and OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, Python 3.11 with pytest (and
matplotlib for `make datasheet`), and the IHP SG13G2 kit under PDK_ROOT. `signoff run` ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list in signoff/pending. There are two
configurations: signoff/lipwmfront.toml holds the rows of the specification,
and signoff/lipwmfront_core.toml signs off the drawn core alone (DRC, LVS,
extraction, its reset loop and its area).

## Layout

![lpw_core layout](doc/lpw_core_layout.png)

lpw_core is 49.3 by 52.7 um (2,597 um2). The mirror fills the top: 35 units
of 4/4 um in a 5 by 7 common-centroid array with a ring of dummies, the
I_INT unit at the centre, the 32 boost units in point-symmetric pairs around
it, and the reference and the starving leg beside it. Below it, from left to
right, sit the input pair (the sensing transistor and the reset switch inside
one substrate ring), the mirror's
sleep devices, and the detector. pd and pd_gate reach the left edge directly,
the mirror's gate line runs under the mirror to the sleep devices, and trip
leaves on the right edge on Metal3.

## Documents

- doc/datasheet.rst: the channel for its users, with the results per corner
- doc/design_review.rst: the review of the plan, with the run that covers each finding
- doc/design_notes.rst: failures met in design, with their causes and fixes
- doc/verification.rst: the crossings, the sensing transistor's operating point and the extraction
- benches/cosim/README.md: how lpw_control runs inside ngspice
