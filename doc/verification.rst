Verification
============

Two signoff configurations judge the design. signoff/lipwmfront.toml holds
every row of the specification and simulates the whole channel at the three
corners, with lpw_core taken from its extracted layout and lpw_driver from
its schematic. signoff/lipwmfront_core.toml signs off the drawn core alone:
DRC, LVS, capacitance extraction, the reset loop of the core and its area.
The figures on this page come from the runs below. The later whole run that
added the model, logic and flow rows, and its schematic counterpart, are set
out per corner in the datasheet.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
     - netlist of lpw_core
   * - CI
     - ``bash .ci/run`` in a fresh clone (both configurations, whole)
     - a1cb538
     - extracted layout
   * - schematic
     - ``signoff run signoff/lipwmfront.toml -D core_layout= --only spec``
     - 0e8fae4
     - schematic, without wire loads
   * - crossings, schematic
     - ``make crossings NETLIST=schematic``
     - 960767e
     - schematic, with the estimated wire loads it had before it was drawn
   * - crossings, extracted
     - ``make crossings NETLIST=extracted``
     - a0bc9e1
     - extracted layout

The schematic run differs from the CI commit only in the reason of the
project's row sense_weak_inversion, which that run refused for want of it.
No figure of the other rows depends on it.

Rows at the corners
-------------------

Each cell gives the schematic run's figure, then the CI run's. The benches
of these rows contain lpw_driver, so signoff records both as "schematic".
The second figure is nevertheless taken on the extracted lpw_core.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - trip_charge (fC)
     - 120.9 / 121.1
     - not judged
     - not judged
   * - linearity (%)
     - 2.315 / 2.742
     - 2.334 / 2.740
     - 2.126 / 2.533
   * - swing_match (sigma/mean, 40 samples)
     - 0.00888 / 0.00705
     - not judged
     - not judged
   * - noise (uV)
     - 129.2 / 127.5
     - 103.8 / 103.3
     - 158.1 / 156.2
   * - supply_current (nA)
     - 353.3 / 348.1
     - not judged
     - not judged
   * - convert_typical (counts)
     - 969 / 970
     - not judged
     - not judged
   * - convert (counts)
     - 101 / 101
     - 87 / 87
     - 112 / 112
   * - reset_stability (deg)
     - 94.17 / 93.61
     - 84.17 / 81.63
     - 95.88 / 95.61
   * - linearity_faint (%, stretch)
     - 0.958 / 0.737
     - not judged
     - not judged

The first and second codes at 10 nA are equal at every corner in the CI
run, and the code at 1 nA is 970, 836 and 1,080 counts. The core's own
configuration gives a reset-loop phase margin of 93.6, 81.6 and 95.6 degrees
on the extracted core alone, and an area of 2,528 um2.

Sensing transistor
------------------

sense_op biases lpw_sense, diode-connected through its own ports, at the
nominal I_INT (50 nA) and I_RST (33 times that), and takes g_m/I_D from a
1 % step. The device is simulated from its schematic in every run. CI run:

.. list-table::
   :header-rows: 1

   * - corner
     - V_GS at I_INT (mV)
     - V_GS at I_RST (mV)
     - g_m/I_D at I_INT (1/V)
     - g_m/I_D at I_RST (1/V)
     - ratio
   * - tt
     - 254.3
     - 374.5
     - 29.89
     - 27.00
     - 0.903
   * - ss_1p08v_0c
     - 349.9
     - 452.9
     - 35.24
     - 30.80
     - 0.874
   * - ff_1p32v_70c
     - 151.0
     - 287.0
     - 26.33
     - 24.23
     - 0.920

The transfer bench's pd at the trip and the net current into pd there,
photodiode removed, are below (schematic run, then CI run). The leakage at
ff_1p32v_70c costs about 1.3 % at 100 pA (charge at 100 pA against 316 pA
in the CI run: 136.7 against 135.0 fC).

.. list-table::
   :header-rows: 1

   * - corner
     - pd at the trip (mV)
     - net pd current (pA)
     - mirror gate error at edge 0 (mV)
   * - tt
     - 254.7 / 254.7
     - -0.017 / -0.011
     - 0.0017 / 0.0014
   * - ss_1p08v_0c
     - 349.5 / 349.5
     - -0.006 / -0.004
     - 0.0007 / 0.0008
   * - ff_1p32v_70c
     - 153.8 / 153.7
     - 6.60 / 6.63
     - 0.0022 / 0.0024

Extraction
----------

Magic extracts 161.9 fF of wiring capacitance in lpw_core (CI run,
lpw_core.wiring_fF). ``make wiring`` sums it on the main nets. The
schematic's estimated loads, which the extraction replaced, are beside it.

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring (fF)
     - estimated load before (fF)
     - budget
   * - pd
     - 0.45
     - 10
     - pd wiring at most 20 fF
   * - pd_gate
     - 0.82
     - 5
     - (with pd)
   * - vc
     - 8.49
     - 5
     - C_vc at most 20 fF in integration, with the junctions and gates
   * - bst (boost drains)
     - 54.8
     - none
     - on vc through the drain switch in reset
   * - ibias
     - 100.6
     - 20
     - none
   * - starve
     - 4.5
     - none
     - none
   * - trip
     - 1.9
     - 2
     - none

The junctions and gates on vc were not summed here. In reset, vc also
carries the boost drains behind the drain switch (bst), more than the plan's
30 fF line, and the reset loop, which that line was meant to protect, keeps
81.6 degrees of phase margin at ss_1p08v_0c on the extracted core.

Crossings
---------

transfer and reset_loop ran once at each of the five crossings of the corner
ranges, and swing over 40 mismatch samples at the two outer corners, first
on the schematic and then on the extracted core. No row was missed at any
crossing.

.. include:: crossings_schematic.rst

.. include:: crossings_extracted.rst

Faults
------

Both planted faults were caught in the CI run. The pull-up on the complement
of rst (patching the schematics and the layout scripts) raised the trip
charge at tt to 301.2 fC, against 160 fC. One boost unit drawn as a second
reference diode failed LVS of lpw_core: the reference leg came out as 8/4 um
and the boost legs as 124/4 um, against 4/4 and 128/4 um in the schematic.
