Mode benches
============

The mode bench loads a multi-mode header, ``ogee__mmhead_2m`` or
``ogee__mmhead_4m``, with the rated domain and gives the switched rail that
each mode parks, the supply current in each mode, and the wake-up from each
mode to active. ``signoff run`` runs it for each cell at tt and ss on the
netlists that ``signoff extract`` writes, and judges its figures against the
cell's rows of the specification. This guide describes the bench with
``mmhead_2m`` and then gives what changes for ``mmhead_4m``.

The rated domain
----------------

The rated domain leaks 10 µA at tt (1.80 V, 25 °C) with its rail at VDD and its
inputs at the worst-leak vector. It is switched by the cell under test and
twelve ``header_x4``, which are off in every mode but active.

The domain is built from one unit block, ``ogee_unit`` in
``benches/unit_block.sp``. It holds three chains of extracted ``ogee__inv_1``
cells, one, three and five long, driven from the inputs IN0, IN1 and IN2. VPWR
and VPB of every inverter are on the switched rail, and VGND and VNB are on
ground. An input at 1 is tied to the rail and an input at 0 to ground, as if it
were driven by another gated cell of the same domain. An even chain would leak
the same in both of its input states, so every chain is odd.

The unit's supply current is sensed by a 0 V source, and an F element draws
N − 1 times that current from the rail, so the domain is N units. The subcircuit
``m`` factor is not used for this (design review, row 4). N is set once, at tt,
by ``python -m ogee.study domain``, which runs the unit's leak table and writes
``benches/rated_domain.sp``. The bench reads N from that file at every corner,
and ``signoff run`` holds the committed file equal to the one that ``make
study`` rebuilds.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Units in the domain (N)
     - 5946, or 53,514 inverters
   * - Unit leakage at tt, worst vector (IN0 IN1 IN2 = 111)
     - 1.682 nA
   * - Domain leakage at VDD, tt
     - 9.999 µA
   * - Domain leakage at VDD, ss
     - 63.0 µA
   * - Domain capacitance on the rail, tt
     - about 150 pF (charge over swing of the wake-up from sleep)

Note that the mirror copies every current of the unit, its charging current as
well as its leakage. The domain therefore brings its own rail capacitance, and
no capacitor is added to the bench.

Leak table and worst-leak vector
--------------------------------

At each corner the bench first solves the unit block with its rail at VDD for
all eight input vectors, and applies the vector that leaks most. An input at 1
leaves two pfets off and one nfet off in its chain's first three inverters,
where an input at 0 leaves the reverse, and ``inv_1``'s standard-threshold pfet
leaks more than its nfet. Each input therefore adds the same step, and the
vectors with one or two inputs at 1 tie.

.. list-table::
   :header-rows: 1

   * - Vector (IN0 IN1 IN2)
     - tt (nA)
     - ss (nA)
   * - 000 (least)
     - 0.841
     - 5.317
   * - 001, 010, 100
     - 1.121
     - 7.078
   * - 011, 101, 110
     - 1.402
     - 8.838
   * - 111 (worst)
     - 1.682
     - 10.598

The picker, ``ogee.study.vectors.extremes``, returns the greatest and the least
vector whatever the order of the table, and gives a tie to the vector that
sorts first. A table with a missing or repeated vector, or a current that is
not a positive number, stops the bench.

How the bench is built
----------------------

The bench is the command ``python -m ogee.study bench mmhead_2m``. Under
``signoff`` it reads the kit's models and the extracted cells from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and works in ``$SIGNOFF_DIR``. It
runs these ngspice decks, each in its own process with one thread.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Analyses
   * - ``leak``
     - the unit block, once for each input vector, rail at VDD
     - operating point
   * - ``snore``, ``dream``, ``sleep``
     - the cell in that mode, twelve ``header_x4`` with SLEEP high, the
       domain, and a receiver
     - operating point, then a transient in which every switch turns on
   * - ``active``
     - the same in active, the cell alone at 0.3 mA, and the domain held at
       VDD
     - operating point
   * - ``ref``
     - thirteen ``header_x4`` with SLEEP high and the domain
     - operating point

The mode pins take these levels, active low as in the cell's pin table.

.. list-table::
   :header-rows: 1

   * - Mode
     - SLEEP
     - MODE0B
     - MODE1B
   * - snore
     - 1
     - 1
     - 1
   * - dream
     - 1
     - 0
     - 1
   * - sleep
     - 1
     - 1
     - 0
   * - active
     - 0
     - 1
     - 1

Settled rails come from the operating point, because the snore rail needs
milliseconds to settle in a transient at tt as the domain's leakage collapses
with the falling rail. Every operating point is solved at gmin = 1e-17 and
again at 1e-16, and a KAPWR current that moves by more than 1 % between the two
stops the bench with both values (design review, row 3). The transients run at
gmin = 1e-17 too, with Gear integration. Under trapezoidal integration the
mirrored charging current rang, and the dream run at ss stopped at its first
steps. At the specification's gmin of 1e-15 the nap run of ``mmhead_4m`` at tt
stopped at its first step on the mirror's sense source. At 1e-17 the wake-ups
of ``mmhead_2m`` from sleep at tt and from dream at ss, and of ``mmhead_4m``
from slumber at tt, gave the same times and peak current as at 1e-15 to five
digits.

In each wake-up, SLEEP of all thirteen switches falls at 1 ns over 50 ps and the
mode pins return to 1. Times count from the middle of that edge. The bench
refuses a transient whose first point is not on the mode's settled rail. The
time to 63 % is the time to cover 63 % of the step from the settled rail to the
active rail, which is the quantity that equation (7) of A Robust and
Reconfigurable Multi-Mode Power Gating Architecture estimates (design review,
row 8). The peak current is the greatest KAPWR current after the SLEEP edge.
During the edge itself KAPWR also charges the switches' gates, which drew a
spike of 64.3 mA against the 53.9 mA that followed in the wake-up from snore at
tt, in a run with trapezoidal integration. That spike depends on the SLEEP driver, not on the domain, so it is left
out.

The receiver is an always-on ``ogee__inv_1`` on its own supply, whose input is
the parked rail, as a high output of the domain would be. Its current shows the
crowbar current that an output of the domain draws in a parent that does not
clamp it (design review, row 23). It is reported and not gated. At tt in
dream it draws 15.7 µA, 1.6 times the rated domain's leakage, while at ss the
dream rail is too low to turn its nfet on.

At tt the bench exits non-zero when the domain's leakage at VDD lies more than
5 % from 10 µA. It checks this first from the leak table and N, before the
mode decks, and again from the ``active`` deck's domain held at VDD.

Every ngspice run reads the kit's start-up lines (``set ngbehavior=hsa`` and
``set ng_nomodcheck``, from ``libs.tech/ngspice/spinit``). Under ``signoff``
they come from its own start-up folder, and elsewhere from a ``.spiceinit`` in
``spiceinit/`` beside the decks. A run whose log does not show the kit's
compatibility mode fails. Without these lines the unit block leaked 4 % less at
ss than in ``signoff``'s runs (design review, row 25).

Figures
-------

These are the figures of ``signoff run`` in the clean-clone CI run of commit
63d0e82, which landed the mode study, on the extracted cells with the mode devices that the size command set, 2 ×
0.42/11.43 in series (dream) and 0.42/3.3 (sleep). ``python -m ogee.study
check`` gave the same figures in the same run. The mode study's guide gives
the earlier devices' figures, 0.531 and 0.844 of VDD at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit (tt, ss)
   * - ``snore_frac``
     - 0.0072
     - 0.000074
     - ≤ 0.15, ≤ 0.10
   * - ``dream_frac``
     - 0.494
     - 0.085
     - 0.35 to 0.65, 0.04 to 0.25
   * - ``sleep_frac``
     - 0.787
     - 0.148
     - 0.70 to 0.88, 0.12 to 0.55
   * - ``active_frac``
     - 0.99994
     - 0.99948
     -
   * - ``dream_gap``
     - 0.487
     - 0.085
     - ≥ 0.08, ≥ 0.03
   * - ``sleep_gap``
     - 0.293
     - 0.062
     - ≥ 0.08, ≥ 0.03
   * - ``active_gap``
     - 0.213
     - 0.852
     - ≥ 0.08, ≥ 0.03
   * - ``dream_leak_ratio``
     - 4006
     - 2007
     - ≥ 1.5
   * - ``sleep_leak_ratio``
     - 4.15
     - 7.48
     - ≥ 1.5
   * - ``active_leak_ratio``
     - 2.47
     - 15.98
     - ≥ 1.5
   * - ``snore_overhead``
     - 1.003
     - 1.028
     - ≤ 1.25
   * - ``drop_frac``
     - 0.0224
     - 0.0340
     - ≤ 0.05
   * - ``wake_dream_ratio`` (stretch)
     - 0.648
     - 0.967
     - ≤ 0.63
   * - ``wake_sleep_ratio`` (stretch)
     - 0.355
     - 0.938
     - ≤ 0.38
   * - ``domain_leak_ua``
     - 9.999
     - 63.0
     - 10 ± 0.5 at tt

.. list-table:: Wake-up from each mode
   :header-rows: 1

   * - Start
     - tt: 63 % (ns)
     - tt: 95 % of VDD (ns)
     - tt: peak KAPWR (mA)
     - ss: 63 % (ns)
     - ss: 95 % of VDD (ns)
     - ss: peak KAPWR (mA)
   * - snore
     - 3.34
     - 7.00
     - 54.0
     - 4.56
     - 9.50
     - 35.5
   * - dream
     - 2.31
     - 4.54
     - 43.9
     - 4.54
     - 9.18
     - 34.6
   * - sleep
     - 1.76
     - 2.49
     - 29.0
     - 4.48
     - 8.91
     - 34.1

.. list-table:: Receiver current (µA), input on the parked rail
   :header-rows: 1

   * - Corner
     - snore
     - dream
     - sleep
     - active
   * - tt
     - 0.0000002
     - 15.7
     - 0.085
     - 0.0003
   * - ss
     - 0.000004
     - 0.00005
     - 0.0004
     - 0.0018

Every binding row holds at both corners. The two wake-up rows are stretch rows,
which gate nothing. At tt the sleep row is met and the dream row is missed,
0.648 against 0.63, because the dream rail now sits at the centre of its band
rather than near its top. At ss both are missed, where the dream and sleep
rails sit at 0.085 and 0.148 of VDD and so save little of the swing. No single
mode device holds a band at both corners (the sweep in the architecture's mode
study), so the ss bands are low, and the wake-up from them is nearly that from
snore.

The bench of mmhead_4m
----------------------

``ogee__mmhead_4m`` has the main switch of ``header_x4`` and four mode devices,
one on each active-low pin. Its rails order snore < dream < sleep < slumber <
nap < active, and the bench is ``python -m ogee.study bench mmhead_4m``. It
runs the same decks as that of ``mmhead_2m``, with a ``slumber`` and a ``nap``
deck more, so seven decks in all after the leak table.

.. list-table::
   :header-rows: 1

   * - Mode
     - SLEEP
     - MODE0B
     - MODE1B
     - MODE2B
     - MODE3B
     - Mode device on
   * - snore
     - 1
     - 1
     - 1
     - 1
     - 1
     - none
   * - dream
     - 1
     - 0
     - 1
     - 1
     - 1
     - 6 × 0.42/12.1 in series
   * - sleep
     - 1
     - 1
     - 0
     - 1
     - 1
     - 3 × 0.42/7.34 in series
   * - slumber
     - 1
     - 1
     - 1
     - 0
     - 1
     - 0.42/6.2
   * - nap
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0.42/1.64
   * - active
     - 0
     - 1
     - 1
     - 1
     - 1
     - the main switch

The bench prints the same kinds of figures for every mode, so it gives a
``slumber_frac``, ``nap_frac``, ``slumber_gap``, ``nap_gap``,
``slumber_leak_ratio`` and ``nap_leak_ratio`` as well. Each gap and leak ratio
is taken against the next lower mode, so ``active_gap`` and
``active_leak_ratio`` are now taken against nap. A wake-up ratio is printed for
every parked mode, and the specification reads ``wake_dream_ratio`` and
``wake_nap_ratio``.

These are the figures of ``python -m ogee.study check --workers 4`` on the
cells of commit 7d4c0dd, and the same run
on the cells of commit 214a0d4 gave them again. ``signoff sim
signoff/ogee.toml mmhead_4m`` at each corner gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit (tt, ss)
   * - ``snore_frac``
     - 0.0072
     - 0.000078
     - ≤ 0.15, ≤ 0.10
   * - ``dream_frac``
     - 0.286
     - 0.047
     - 0.15 to 0.40, 0.02 to 0.12
   * - ``sleep_frac``
     - 0.502
     - 0.087
     - 0.40 to 0.62, 0.05 to 0.18
   * - ``slumber_frac``
     - 0.703
     - 0.126
     - 0.62 to 0.80, 0.08 to 0.25
   * - ``nap_frac``
     - 0.863
     - 0.233
     - 0.80 to 0.92, 0.12 to 0.45
   * - ``active_frac``
     - 0.99994
     - 0.99948
     -
   * - ``dream_gap``
     - 0.279
     - 0.047
     - ≥ 0.05, ≥ 0.02
   * - ``sleep_gap``
     - 0.216
     - 0.040
     - ≥ 0.05, ≥ 0.02
   * - ``slumber_gap``
     - 0.201
     - 0.039
     - ≥ 0.05, ≥ 0.02
   * - ``nap_gap``
     - 0.160
     - 0.107
     - ≥ 0.05, ≥ 0.02
   * - ``active_gap``
     - 0.137
     - 0.767
     - ≥ 0.05, ≥ 0.02
   * - ``dream_leak_ratio``
     - 1288
     - 584
     - ≥ 1.5
   * - ``sleep_leak_ratio``
     - 3.21
     - 3.43
     - ≥ 1.5
   * - ``slumber_leak_ratio``
     - 2.70
     - 3.67
     - ≥ 1.5
   * - ``nap_leak_ratio``
     - 2.06
     - 4.21
     - ≥ 1.5
   * - ``active_leak_ratio``
     - 1.77
     - 7.38
     - ≥ 1.5
   * - ``snore_overhead``
     - 1.011
     - 1.078
     - ≤ 1.25
   * - ``drop_frac``
     - 0.0224
     - 0.0340
     - ≤ 0.05
   * - ``wake_dream_ratio`` (stretch)
     - 0.809
     - 0.982
     - ≤ 0.63
   * - ``wake_nap_ratio`` (stretch)
     - 0.240
     - 0.838
     - ≤ 0.38
   * - ``domain_leak_ua``
     - 9.999
     - 63.0
     - 10 ± 0.5 at tt

.. list-table:: Wake-up of mmhead_4m from each mode
   :header-rows: 1

   * - Start
     - tt: 63 % (ns)
     - tt: 95 % of VDD (ns)
     - tt: peak KAPWR (mA)
     - ss: 63 % (ns)
     - ss: 95 % of VDD (ns)
     - ss: peak KAPWR (mA)
   * - snore
     - 3.34
     - 7.00
     - 54.0
     - 4.56
     - 9.50
     - 35.5
   * - dream
     - 2.75
     - 5.66
     - 48.7
     - 4.55
     - 9.33
     - 34.7
   * - sleep
     - 2.30
     - 4.49
     - 43.7
     - 4.54
     - 9.18
     - 34.3
   * - slumber
     - 1.89
     - 3.18
     - 35.8
     - 4.52
     - 9.02
     - 34.3
   * - nap
     - 1.66
     - 1.68
     - 20.7
     - 3.85
     - 7.96
     - 33.1

Every binding row holds at both corners. Of the two stretch rows, the nap row
is met at tt and missed at ss, and the dream row is missed at both corners. The dream stack parks the rail at
0.286 of VDD, so the wake-up from dream saves little over that from snore. At ss
every rail lies under 0.25 of VDD and each wake-up takes nearly as long as that
from snore, as for ``mmhead_2m``. In sleep at tt the rail sits at 0.502 of VDD,
where the receiver draws 16.0 µA, 1.6 times the rated domain's leakage. In the
other parked modes at tt it draws 0.825 µA or less.

Running the bench
-----------------

To run the bench at one corner as ``signoff`` does, use::

    signoff sim signoff/ogee.toml mmhead_2m --corner tt

It prints every figure and leaves the decks, logs and waveforms in
``build/signoff/ogee-gated_block.sim.mmhead_2m/spec/mmhead_2m/tt/``. Outside ``signoff``
you can run the same bench on ``build/extracted`` with the kit's models from
``$PDK_ROOT``::

    python -m ogee.study bench mmhead_2m --corner tt --out build/study/tt

For the four-mode header, give ``mmhead_4m`` in place of ``mmhead_2m``. Add
``--domain-only`` to stop after the leak table and the check of the domain's
rating. The bench runs at most four ngspice decks at once, because ``signoff``
runs the tt and ss benches side by side. ``--workers`` sets another count. ``signoff sim`` of the bench of ``mmhead_2m`` took 29 s at tt alone and
31 s at both corners on 8 cores, and 94 s at both corners on 2 cores
(``taskset -c 0,1``), when all five of its decks ran at once. About half of each
deck's time goes to reading the models and expanding the subcircuits. ``signoff
sim signoff/ogee.toml mmhead_4m`` took 47 s at tt and 52 s at ss, each corner
alone, on 8 cores that other work shared.

The pytests of ``tests/test_study.py`` hold the bench's parts and compare its
figures, at tt, with hand calculations and second simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement at tt
   * - domain leakage at VDD, dream rail
     - a flat copy of the unit block with ``m`` and ``mult`` of N on every
       device
     - within 1 % (equal to five digits)
   * - snore KAPWR current
     - thirteen times the off current of ``header_x4`` in the tt Liberty
     - within 15 %
   * - time to 63 % from sleep
     - R·C, with R from ``drop_frac`` for thirteen switches and C from the
       domain's charge over swing
     - within 30 % (1.76 ns against 1.54 ns)
   * - peak KAPWR current from snore
     - thirteen ``header_x4`` on, their rail held at its level at the peak
     - within 10 % (54.0 mA against 53.8 mA)
   * - receiver current in dream
     - a lone ``inv_1`` with its input at the dream rail
     - within 2 %
   * - time to 63 % from sleep
     - equation (7) with the fitted main switch and the same C
       (``doc/mode_study.rst``)
     - within 20 % (1.76 ns against 1.72 ns)

For ``mmhead_4m`` the pytests run no bench of their own. ``tests/test_study.py``
holds its figures against hand calculations on synthetic runs and RC wake-ups,
with every figure that its rows of the specification name, and
``tests/test_mode_study.py`` reads the runs of ``make study`` in
``build/study/check/mmhead_4m/``. There each of the four mode devices must be
the one that the size command gives for the centre of its tt band, and must
park the tt rail inside that band. A missing run, or one older than the
extracted cell, fails these tests.
