Design notes
============

Failures met while building the channel, each with its cause and fix.

Noise referred through the wrong node
-------------------------------------

The first noise bench took the noise voltage at pd in integration and read
11.5 uV at typical. That counts only what moves pd itself and leaves out the
sensing transistor, the integration leg and the detector, which act on vc.
The bench now opens the pd join of lipwmfront, puts the input source of the
.noise analysis between pd and pd_gate, and integrates the input-referred
noise at the detector's first-stage output. The same corner then reads
100.6 uV in integration (run: ``signoff sim signoff/lipwmfront.toml noise
--corner tt``, schematic).

A planted fault that gave no figure
-----------------------------------

With the pull-up on the complement of rst the reset level of pd rises and the
trip charge grows to about 390 fC. The transfer bench allowed the measured
conversion only 340 fC before the run ended, found no crossing and stopped, so
the fault would have counted as a crash and not as a catch. The measured
window now allows about 1.3 pC, and a run that still sees no crossing prints
the charge up to the end of the run as a lower bound with a message.

d_cosim lost after a reset
--------------------------

The first channel bench ran 10 nA and 1 nA as two transients with
``alterparam`` and ``reset`` between them. After the reset, d_cosim reported
0 inputs and 0 outputs from Icarus and the controller outputs stayed at 0. The
bench now runs one transient: 10 nA for two conversions, then 1 nA from the
reset of the third. It checks that rst_sw is high at the moment the current
changes, and stops with an error otherwise.

Supply current of the wrong cycle
---------------------------------

The d_cosim outputs start at 0 and rise a fraction of a nanosecond into the
transient, so the first rising crossing of rst_sw is the start of the run and
not the end of a conversion. The first channel bench averaged the vdda current
from the second to the third rise, which is the 10 nA cycle, and read 901 nA.
The cycle at 1 nA runs from the third to the fourth rise, where the same run
reads 296 nA.

Clock counted twice by the bridge
---------------------------------

With the adc_bridge thresholds apart, the clock passed through an unknown
state on each edge and Icarus counted two rising edges, which put edge 0 at
8.25 us instead of 16.38 us. Both thresholds are now at vddd/2. The other
co-simulation traps (a lowercased path in ``sim_args``, the start-up state of
the outputs) are described in benches/cosim/README.md.

Sensing transistor out of weak inversion at I_RST
-------------------------------------------------

At 1/0.13 um the sensing transistor carried I_RST at an inversion coefficient
near 0.36. The sense_op bench gave g_m/I_D at I_RST of 0.790, 0.740 and 0.827
of its value at I_INT (tt, ss_1p08v_0c, ff_1p32v_70c), so part of the swing
followed the device's beta and not the current ratio. Widening it moves both
currents deeper into weak inversion, but it also lowers V_GS and with it pd at
the trip, where the reset switch's leakage grows as exp(-V_pd/UT). Runs of
sense_op and transfer on the schematic (``signoff sim signoff/lipwmfront.toml
BENCH --corner C``) gave:

.. list-table::
   :header-rows: 1

   * - W (um), ratio
     - g_m/I_D ratio at ss_1p08v_0c
     - pd at the trip, ff_1p32v_70c (mV)
     - pd leakage there (pA)
     - trip charge at tt (fC)
   * - 1, 24
     - 0.740
     - 220
     - 0.98
     - 114.6
   * - 3, 24
     - 0.890
     - 162.8
     - 5.12
     - 110.8
   * - 3, 33
     - 0.857
     - not run
     - not run
     - 122.9
   * - 3.5, 33
     - 0.874
     - 153.8
     - 6.59
     - 122.8
   * - 4, 33
     - 0.887
     - 146.0
     - 8.23
     - not run

The swing lost its moderate-inversion excess when the device was widened, so
the trip charge fell to about 111 fC at a ratio of 24, and the ratio went back
to 33 (32 boost units). A higher I_RST pushes the device up the inversion
curve again, so the width was chosen at the ratio of 33. At 4 um the leakage
costs 1.5 % at 100 pA at ff_1p32v_70c (charge at 100 pA against 316 pA), the
whole of its share of the linearity budget. We chose 3.5 um, which keeps
g_m/I_D at I_RST at 0.874 or more of its I_INT value and costs 1.15 %. pd at
the trip at ff_1p32v_70c is now about 154 mV, below the 0.2 V of the first
plan, and its leakage of 6.6 pA is above that plan's 1.5 pA line, because the
line assumed a 1 um device. Linearity there is 2.26 %.

Layout rules met while drawing lpw_core
---------------------------------------

Three rules of the kit's DRC deck failed on first drafts of the layout, and
the NBL rules were kept clear by a choice of tap:

- LU.a: with n-well ties only along the top and the sides of the mirror
  array, its middle rows sat more than 20 um from a tie. The tie ring now
  closes along the bottom of the array as well.
- pSD.b: the pSD boxes that the pmos PCell draws around neighbouring 4/4 um
  units were 0.06 um apart. Every row now has one pSD strip across all its
  units.
- M1.d: one Metal1 pad in the input pair was under the 0.09 um2 minimum area
  and was enlarged.
- NBL rules: the kit's ntap1 draws nBuLay, which must be 1 um wide and keep
  its distance from other wells and diffusion. The mirror's ring uses ntap1
  at 1 um, and the small wells of the guard PMOS and the detector have taps
  drawn from Activ, Cont and Metal1 instead.

Noise bench lost its operating point
------------------------------------

The noise bench first held the integration point with a servo: a 1 S
transconductor into 1e9 F and 1e15 Ohm, feeding a current into pd. Without
the estimated wire loads on lpw_core, its operating point at ss_1p08v_0c
failed on the schematic (gmin and source stepping failed, then the transient
operating point). Bounding the servo current made the schematic converge and
the extracted core fail at the same corner, and node sets found false
solutions with vc at the rail. The loop's DC gain of about 1e6 leaves Newton
too many ways to go wrong. The bench now sweeps pd on a held copy of the
channel, finds the level at which the detector's first stage crosses vdd/2
and the net current that the devices put into pd there, and holds the
integration copy with a current source of that value and a node set at that
level. pd stays a high-impedance node at every frequency of the analysis.
On both netlists the three corners then converge, and the totals agree with
the servo's where it converged (103.3, 127.6 and 156.2 uV on the extracted
core, ``signoff sim signoff/lipwmfront.toml noise --corner C``).

Model's leakage taken at the trip level
---------------------------------------

The first fit slowed pd's fall in the model by the net current that lpw_core
puts into pd at the trip level. At ff_1p32v_70c that current is 6.6 pA, but
the switch's leakage falls by about a factor e for every 34 mV that pd sits
above the trip level, so over the ramp from the reset level it averages only
1.6 pA. The charges fitted from the three block runs then spread by 2.8 %,
and the model bench at ff_1p32v_70c read 2 counts (at the limit of
model_codes) and 1.45 % on model_time. The block runs now sweep pd in DC
from the reset level to the trip level, and the model and the fit use the
mean current over that ramp (leak_ramp_pa in the corner file). The charges
agree within 0.06 %, and ff_1p32v_70c reads 1 count and 0.35 %
(``signoff sim signoff/lipwmfront.toml model --corner ff_1p32v_70c``).

Model's timers fired in later conversions
-----------------------------------------

lpw_model first scheduled its crossing and its trip with a fork of an
automatic task, each child checking the task's plan number when it woke. In
Icarus 13 every call of an automatic task shares one frame with the children
that it forks, so a later call overwrote the number that an earlier child
read. A crossing planned in a conversion that ended early (a timeout, an
over-range, a glitch capture or rst_n) then fired inside a later one, and the
logic bench failed 7 checks in its dark cases (a 2 pA conversion ended at
code 29,396 instead of timing out). Each timer now compares its planned time
with one held in the module and does nothing once the plan has moved.

Model's detector delay is poorly resolved
-----------------------------------------

The fit takes the detector delay t_d as the time from pd passing its DC trip
level to the rise of trip, at 100 pA, 316 pA and 3.16 nA. At tt those delays
came out as 336, 131 and 437 ns, which no curve t_0 + k/sqrt(I) follows
(the fit's largest residual is 172 ns, and k is negative at tt and
ff_1p32v_70c). At 100 pA pd falls by only 0.09 mV a microsecond, so a
0.1 mV step of the transient is 1.1 us long and the delay there is within
the interpolation error of the crossing. It is 0.03 % of that conversion.
At 10 nA the delay is about 3 % of the conversion time, so an error of
150 ns moves the model's code by about 1.2 counts. The channel's codes still
agree within 1 count at every corner, but the margin of model_codes rests
partly on this extrapolation. We kept the unweighted fit: a fit weighted by
each point's resolution passes through the 316 pA and 3.16 nA points alone
and extrapolates to a delay 146 ns longer at 10 nA, which the channel runs do
not support.

Middle node held at a fixed level
---------------------------------

A fixed level for the switch's middle node, a PMOS diode to vss fed with
1.5 nA, sat at pd's reset level at tt and below it at ff_1p32v_70c (252 mV
against 287 mV), where the middle node would become the pd-side device's
source. The holder was then made a PMOS source follower with its gate on pd, fed
from the mirror's gate line by a 0.15/4 um PMOS. It keeps the middle node
0.27 V (ff) to 0.42 V (ss) above pd, so it could never sit below pd. It was
withdrawn later (below).

Lowering the middle node alone then only halved the pd-side device's leakage
at ff (7.3 to 3.3 pA at the trip level, 0.5 um wide). What remains is its
subthreshold current at a gate-source voltage of −V(pd), which does not
depend on the drain. Narrowed to 0.2 um, where its off current is lowest,
the device brought transfer's pd_leak_pa at ff to 1.48 pA, inside the
1.5 pA budget (schematic runs of transfer at each corner). A longer device
leaks more in this kit (4.3 to 15 pA from L = 0.2 to 1 um at W = 0.25 um).
A 0.3/0.5 um follower added 0.1 pA through its gate, so it was 0.15/0.13 um.

Follower holder withdrawn at bright light
-----------------------------------------

The follower holder above kept the middle node off vdda, but it can only
source 1 to 4 nA. At 2 uA of light (the bright bench) pd falls about 0.5 V
below vss once the switch opens, the pd-side device turns on, and the holder
cannot keep the middle node up. The vc-side device then turns on too, vc
follows pd down, and trip falls again 0.26 us after edge 1, before the
controller counts its first sample. The conversion then runs to the 16-bit
timeout, so bright light read as dark and the bench found no result in its
window (CI run at 65c9a7b, bright at every corner). The old pull-up to vdda
holds the middle node against microamps, so the bright bench reads
over-range again (overrange 1, timeout 0 at the three corners, extracted
core). The switch is back to the signed-off one: two 0.5/0.13 um devices and
the pull-up, now 0.5 um long, because the short pull-up leaked about 0.3 nA
into the closed switch in sleep and put sleep_current at 10.22 nA at
ff_1p32v_70c (CI run at 324d502); with the long one it reads 9.89 nA
(sleep bench at ff_1p32v_70c, extracted core). A holder that keeps the middle node near 0.5 V and still sources
microamps at bright light (an NMOS follower from vdda, gated by rst_b) was not
drawn in time and is on the pending list. linearity_hot_mismatch is met with
the pull-up: 2.98 % (mean + 3 sigma of 4 samples at ff_1p32v_70c, extracted).

The planted fault of the switch went back to the pull-up as well. Its gate
on the complement of rst would need rst_b brought into the input pair across
the core's supply straps, so the slip planted now is the pull-up's gate tied
to its own drain. It conducts in reset and fights it, as before.

Detector idling at its threshold
--------------------------------

With the boost window, vc sits at pd's I_INT level for most of each reset,
and that is by design the detector's threshold. The first version of the
detector had no hold, so its first stage idled at mid-rail and the second
inverter conducted about 10 uA at ff_1p32v_70c and 1 uA at tt through the
first 11 us of every reset and through the wake. The 1 nA cycle then drew
1130 nA at ff and 263.8 nA at tt, and a 10 nA cycle 7885 nA at ff. In sleep
the same floating node drew 70 to 80 nA at ss_1p08v_0c (schematic channel and
sleep runs). The detector is now held while rst is high: a footer opens the
first stage and a small PMOS pulls its output to vdda, so trip is low and no
stage idles. Its second stage is starved by a 4 um NMOS in series.

Regenerative detector not landed
--------------------------------

Three regenerative detectors were tried. Each worked in short decks with fine
time steps, but none could be judged by the project's benches.

1. Current pushed into vc from vdda through a PMOS gated by out1, enabled by
   a long PMOS gated by trip so that it stops as trip rises, with a PMOS that
   steers starving current into vc once out1 is low. In scratch decks with
   steps of 20 ns or less, trip rose in 1.0, 3.0 and 1.0 ns at 100 pA (tt,
   ss_1p08v_0c, ff_1p32v_70c, schematic), and the trip between edges 0 and 1
   cleared 369 to 509 ns after edge 0. In the transfer bench, whose steps
   follow about 1 mV of pd (11 us at 100 pA), ngspice stepped over the snap:
   trip_rise_ns read 2088 ns with the feedback and 2089 ns without it, and
   runs stopped with "timestep too small" at ss and ff, depending on the
   order of the netlist. With steps of at most 200 ns and the photodiode's
   0 V ammeter removed (below), the extracted core gave 2 ns at tt. The noise
   bench then lost its integration point: near its threshold the detector is
   bistable, and the operating point settled in the tripped state (1789,
   19,520 and 435 uV at tt, ss and ff on the schematic, and 221,000 uV at ss
   on the extracted core with node sets taken from the held copy).
2. A second pull-down of out1, gated by trip in series with a device gated by
   vc, so that nothing latches once vc collapses at edge 1. In a one-run deck
   with 200 ns steps at tt, trip rose in 17 to 57 ns at 100 pA, and in 5 ns
   with a 0.3 um PMOS steering starving current into vc. The transfer bench
   with the same steps read 21 ns at tt and stopped with "timestep too
   small" at ss.
3. A Schmitt second stage, and a pull-down of out1 gated by trip alone. Both
   stopped with "timestep too small" in some runs of the transfer deck.

The detector lands with its hold and the starved second stage, and without
feedback. trip_edge stays unmet and is listed as pending, with the figures of
the landed detector.

Regenerative detector, fourth attempt
-------------------------------------

The fourth detector kept the first stage and its hold and added a Schmitt
stage after out1, so nothing fed back into vc or out1, and a two-inverter
buffer. The Schmitt stage draws its current through a 1/1 um PMOS on the
mirror's gate line, about 50 nA at every corner and nothing in sleep. A PMOS
pair gated by out1 leads to its output snap, a stacked NMOS pair pulls snap
down, and a 0.15/2 um PMOS gated by snap drains the pair's middle node while
snap is low. It was drawn (the detector 13.2 by 7.7 um, lpw_core unchanged at
49.28 by 52.70 um, DRC and LVS clean) and is kept in commit 418c788. On the
extracted core the edge bench gave a rise of 2.1, 3.0 and 3.7 ns at tt,
ss_1p08v_0c and ff_1p32v_70c, the worse of the two slopes, and the core drew
at most 48 nA above its idle current before trip left vss (``signoff sim
signoff/lipwmfront.toml edge`` at 418c788). The hysteresis on vc was 8.7,
10.1 and 3.8 mV. With the feedback device left out the rise was 18, 32 and
121 ns at 10 pA (schematic scratch runs), so the planted fault was caught at
every corner.

Two earlier versions failed in the edge bench. A 0.15/1 um PMOS header gated
by out1 drew up to 2.1 uA at tt, because out1 takes about 3 mV of pd, 30 us
at 100 pA, to fall from vdda to the stage's threshold. With a single short
NMOS pull-down, snap hung between 0.55 and 1.1 V for about 300 ns at
ff_1p32v_70c. The NMOS's drain-induced barrier lowering balanced the 50 nA
source there, and the buffer drew up to 27 uA meanwhile. A feedback NMOS from
vdda cured that (1.8 ns) but added 0.36 nA of sleep leakage at ff, against
0.11 nA of margin, so the pull-down became a stacked pair (3.2 ns, schematic).

The detector was withdrawn because the benches whose steps follow pd could
not run it. transfer stopped with "Timestep too small ... trouble with node
pd" at the snap, at tt on the schematic and at ss_1p08v_0c and ff_1p32v_70c
on the extracted core. Inside the hysteresis band the stage has two DC
solutions, and where a branch ends its Jacobian is singular, so a long time
step lands on the tripped branch early or its Newton iteration fails. In one
crossing repeated with step ceilings scaled by 0.88 to 1.11, 4 of 24 runs
stopped at 3.5 us steps and none of 144 at 0.5 to 1.44 us on the schematic,
but the extracted core still stopped at 1 us. abstol=1e-15, chgtol=1e-18,
cshunt, rshunt, itl4, maxord=1 and method=trap each changed which runs
stopped, and none removed the stops. A step guard (a behavioural probe of pd,
off the circuit, that swings a 1 pF capacitor through a sine of 100 uV of pd
around the held copy's trip level) let transfer finish at all three corners
on the extracted core. It then took about 12 minutes at tt, and linearity
rose to 4.07, 4.41 and 3.15 % against 3.38, 3.40 and 2.92 % for the landed
detector, because trip now waits for out1 to fall to about 0.25 V. The
model's conversion deck timed the snap up to one step (0.3 us) early at
100 pA. A version kept in commit 994eeb4 stops a first run 2 mV above the
trip level, predicts both crossings from pd's slope, and forces steps of
2.5 ns around each snap and of 100 ns through each boost. On the extracted
core it fitted the delay with residuals of 8.8, 30.1 and 32.1 ns and the
model bench met model_codes (1, 0, 1 counts) and model_time (0.041, 0.0045,
0.039 %) in 150 to 200 s a corner, with the levels deck's out1 renamed by
hand. That rename is needed because a command bench reaches the extracted
core's flat net names (xdetector_out1) and not the schematic's. The
cosimulated benches were run only at tt on the schematic. Two things are left
for the next attempt: steps of a few ns across the snap in the photodiode
benches at a cost the CI can carry, and a threshold on out1 near mid-rail (a
diode-connected PMOS under the feedback device would lift the middle node by
one threshold), which would give back the linearity lost at 10 nA.

The detector_sleep bench, kept with the landed detector, shows that the
landed detector draws 6.71 nA of the channel's 9.89 nA asleep at
ff_1p32v_70c, 0.60 nA at tt and 0.065 nA at ss_1p08v_0c (``signoff sim
signoff/lipwmfront.toml detector_sleep`` at f57285a, schematic of
lpw_detector alone). Removing one device at a time in a copy of that deck
puts about 1.7 nA in the second stage's 0.6/0.13 um PMOS and most of the rest
in its 0.15/4 um starving NMOS, whose gate sits at vdda in sleep, so its
large gate area conducts through the oxide. The fourth attempt's detector
drew 0.96 nA there (the same bench at 418c788), because its output PMOS is
1 um long and no gate of it is held high over a large area.

Timing an edge that follows a slow ramp
---------------------------------------

The edge bench must resolve nanoseconds while pd falls at 10 pA on 1 pF.
From 3 mV above the level where out1 crosses mid-rail the 10 pA ramp lasts
about 600 us, so a 1 ns ceiling would take 600,000 steps. The bench instead
sets chgtol to 1e-18, far below the few fC that move trip, so that ngspice
shortens its steps across the edge by itself, with a 20 ns ceiling elsewhere.
It fails when the largest step across an edge exceeds 1 ns or a fifth of the
edge. On the first Schmitt version at tt (schematic scratch runs) the 100 pA
rise read 1.52 ns with a 1 ns ceiling (64,260 points, 133 s) and with the
20 ns ceiling (3,520 points, 18 s). A train of source corners every ns
across a window, the other way to force short steps, took over ten minutes
for one 10 pA ramp.

Levels deck swept the wrong way
-------------------------------

The model's levels deck found the trip level by sweeping pd upward and
reading trip, which with hysteresis after out1 finds the release level. It
now sweeps down, as a conversion goes, and starts its fine sweep 5 mV above
the coarse crossing. Its checks for a missed crossing had never fired,
because the starting values lived in another plot than the one the checks
read. They now do. The noise is still taken at trip, which the landed
detector drives without hysteresis. Taking it at out1 waits for a detector
that snaps, and needs the extracted net's own name (above).

Corner files refitted onto a logic bench boundary
-------------------------------------------------

make model-corners on the landed detector, with the new levels deck, moved
the fitted delay at tt from t0 = 364 ns and k = −34 ns to t0 = 522 ns and
k = −75 ns. The logic bench runs the model from the tt file, and its 200 nA
case then put trip 0.2 ns before edge 9, so it read code 10 without the
over-range flag and the bench counted 2 failures (CI run at 81c0c34). The
case stands at the boundary between over-range and a normal capture, and the
delay fit that moved it is the one the low-power controller step replaces
with a physical law. The corner files stay as fitted at 80e9b02 until then,
and the model bench in CI still fits its own parameters at every corner.

The logic bench now takes every expected outcome from the model's own Δt:
code = floor(Δt × 8 MHz) for a capture, and over-range, capture or timeout
from the edge at which the trip is first sampled. A trip within 5 ps of a
sample edge accepts either neighbour. The dark cases moved to 5 pA and 2 pA
and the bright case to 5 uA, and the bench ran with 0 failures on the three
corner files and on the tt file with the trip charge scaled by 0.7 to 1.3 and
t0 moved by ±300 ns (scratch copies of the corner file).

Switch middle node
------------------

No holder for the switch's middle node is built. The pull-up to vdda keeps
the middle node above pd's reset level, which is what the review's fix asked
for, and linearity_hot_mismatch is met with it (3.21 %, mean plus three sigma
of 40 samples at ff_1p32v_70c, CI run at 30502cc).

Noise bench held pd below the solver's tolerance
------------------------------------------------

The integration copy in the noise bench held pd with a current source equal to
what its devices put into pd at the threshold, a few fA. That is below
ngspice's current tolerance (1 pA), so pd was free in the operating point, and
with the new switch at ss_1p08v_0c it settled at 3 mV and the bench printed
6.5e9 uV. The model's levels deck read 2.2e10 uV of noise for the same
reason. Both now hold pd at the threshold level through a 1e14 H choke to a
source: a short at DC, so the operating point is unique, and at 1 Hz
6e14 Ohm against 1.4e11 Ohm for pd's own capacitance, so pd stays a
high-impedance node for the noise. The noise bench then read 126.9, 101.4 and
164.9 uV at tt, ss and ff on the extracted core.

The photodiode's 0 V ammeter
----------------------------

Every bench carried a 0 V source between the photodiode node and pd that no
measure read. With the regenerating detectors ngspice stalled its time step at
that node ("trouble with node pdiode"), and the first extracted run at tt
stopped 0.3 us after edge 0. The photodiode now sits on pd itself.

d_cosim cannot start twice in one process
-----------------------------------------

After ``reset`` and a second ``tran``, d_cosim prints "This VVP simulation
has already run and can not be reused" and its outputs stay at 0. The sleep
bench therefore runs as one transient: dark sleep, lit sleep, then a wake and
two conversions. Its first stop time (640 us) missed the second trip at ff,
where 1 nA takes 137 us, and is now 720 us.

Driver leakage in sleep
-----------------------

The first driver for sleep leaked 5.75 nA at ff_1p32v_70c and the mirror's
first sleep devices 3.63 nA. Every driver device that is off in sleep is now
two minimum-length NMOS in series or a PMOS of L = 0.5 um, since in this kit a
long NMOS leaks more (7.7 nA/um at L = 0.5 um against 1.1 nA/um at 0.13 um,
ff), and the mirror's pass gate is a stacked NMOS pair with a long PMOS. The
driver then leaks 1.22 nA at ff. Gate tunnelling of the NMOS gates held high
in sleep (about 4.4 nA/um² at 1.32 V) adds about 0.4 nA (scratch operating
points at ff).

The first gated controller cost more than a nanojoule
-----------------------------------------------------

The first cut of the low-power controller (commit 3a4c567) gated the
synchroniser, the counter (4 low bits and 12 on their carry) and the control
flops, and gave 1,858 pJ for a wake, reset and 1 nA conversion with 59.2 nW of
leakage in the flow bench's gate-level run, against 4,786 pJ and 54.8 nW for
the ungated controller over the same window (scratch runs of flow/power.sh).
Two things kept it high. The stock clock-tree step put buffer trees and delay
buffers on every gated clock net, about 1 nJ a conversion, and the control
flops and the timer still saw every clock of the wake and the reset. The
clock tree is now built on clk alone with sg13g2_buf_1, the gated nets are
left unbuffered (each gate drives at most eight flops), the control flops are
clocked on events, the timer runs its three low bits at 8 MHz and the rest on
their carry, and the counter is four stages of 2, 3, 3 and 8 bits. Side by
side in Icarus over five seeds of random sequences the new RTL gave outputs
identical to the first cut, cycle for cycle. The flow bench then read 809 pJ
and 42.8 nW at 1 nA (commit 11e513b, the corner files of the time).

The physical delay law does not describe the landed detector
------------------------------------------------------------

The model's delay law t_0 + k/sqrt(I) with k ≥ 0 assumes a regenerating
detector, whose delay after the crossing shrinks with the slope of pd. The
landed detector is two inverters and does not snap. Measured directly from
pd's crossing of its DC trip level to trip, the delay at tt is 316, 329, 511
and 489 ns at 100 pA, 316 pA, 3.16 nA and 31.6 nA. Below about 316 pA vc
follows its DC curve and the lag is out1's, about 330 ns; at 1 nA vc itself
lags by about 300 ns; at 10 nA and above vc has not settled from edge 0. The
free fit gives k = −69 ns at tt and −30 ns at ff_1p32v_70c, so the bounded fit
puts k at 0 and t_0 at the mean, with a worst residual of 100, 68 and 58 ns at
tt, ss_1p08v_0c and ff_1p32v_70c (model bench runs of commit 418e224). The
model then still meets model_codes (0, 1 and 1 counts) and model_time (0.47,
0.45 and 0.36 %). The law's premise returns with a regenerating detector.

Two measurement errors were found on the way. ngspice's meas keeps about
seven digits, so the difference of two times of a 4 ms run lost about 10 ns
at the faintest current; the block runs now measure the delay as one interval
and the fit refuses it if the difference disagrees by more than 10 ns. Steps
of 1.1 us through the reset at 100 pA left pd's reset level 0.7 mV low and
the trip charge 0.56 % low; the reset now steps at 100 ns.

The model's noise over the detector's band
------------------------------------------

The model's noise is now the reset kT/C and the integration noise over the
detector's own noise band, the noise bandwidth of the gain from the sense
gate to trip. At tt that band is 361 kHz, and the noise is 108.7 uV of
integration and 104.0 uV of reset, 150.4 uV in all, where a sharp 400 kHz
band gives 154 uV and the design review's estimate was 166 uV. The model's
histogram at 1 nA then shows sigma = 1.24 counts (make histogram at commit
f460b76), against 0.65 before.

