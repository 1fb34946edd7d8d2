Mode study
==========

A mode device of ``ogee__mmhead_2m`` parks the switched rail where the
device's current meets the domain's leakage. Equation (5) of A Robust and
Reconfigurable Multi-Mode Power Gating Architecture (section III.B) gives the
W/L that parks the rail at a chosen level, and equation (7) estimates the
wake-up time from that level. The mode study fits the process parameters of
both equations to the kit's models with ngspice, sizes mode devices with them,
and holds both equations against the mode bench on the extracted cells.

Sizing a mode device for your domain
------------------------------------

You need two things: the leakage of your domain at tt (1.80 V, 25 °C) with its
rail at VDD and its inputs at their worst-leak vector, and the rail that you
want in each mode, as a share of VDD. For a domain that leaks 2 µA, with dream
at half of VDD and sleep at 0.79 of VDD, run::

    python -m ogee.study size --domain-ua 2 --rail dream=0.50 --rail sleep=0.79

which prints::

    size: a domain of 2 uA at VDD at tt (1189.3 unit blocks), 12 off header_x4 and the main switch
    dream: rail 0.5 of VDD at tt, W/L 0.0036687 (1/272.6), 6 x pfet_01v8_lvt 0.42/19.08 in series
      tt: equation (5) gives a rail of 0.500 of VDD, a drop of 0.900 V
      ss: equation (5) gives a rail of 0.080 of VDD, a drop of 1.471 V; saturated, where equation (1) stays at its peak and equation (5) does not hold
    sleep: rail 0.79 of VDD at tt, W/L 0.025881 (1/38.64), pfet_01v8_lvt 0.42/16.23
      tt: equation (5) gives a rail of 0.790 of VDD, a drop of 0.378 V
      ss: equation (5) gives a rail of 0.148 of VDD, a drop of 1.363 V; saturated, where equation (1) stays at its peak and equation (5) does not hold

Each mode gets the W/L that equation (5) asks for at tt and the legal device
that realises it. The kit's pfet_01v8_lvt model covers W from 0.42 µm and L
from 0.35 µm to 20.2 µm. A W/L of 0.42/1 or more is drawn at L = 1 µm and
widened, because under 1 µm the device's own off current grows fast. In a DC
run of the kit's devices at tt with a 1.75 V drop, 0.42/0.35 leaked 3.0 nA off,
sixteen times the domain's 208 off main-switch fingers, and 0.42/1 leaked 4.6 pA. One between
0.42/20.2 and 0.42/1 is a single device of W = 0.42 µm, and a weaker one is the
least number of equal 0.42 µm devices in series whose lengths stay within 20.2
µm. Sizes are rounded to 0.01 µm. With ``--strips N`` every stack has a
multiple of N devices, so that the generator can fold it into N equal strips
(``mmhead_4m`` uses 3). The command then solves equation (5) the other way for
that device at tt and at ss, with each corner's fit, and prints the rail. Past
a drop of VDD − V\ :sub:`THC` the device's current is held at its peak and the
rail is flagged as saturated, because there equation (5) does not hold. A rail
under the range of the fit of equation (2) is flagged too.

A target whose drop is past VDD − V\ :sub:`THC` is sized in saturation: the
device must carry the domain's leakage, less the off switches', at the peak of
equation (1), µC\ :sub:`ox` (W/L) (VDD − V\ :sub:`THC`)²/2, which does not
move with the drop. The rail is then set by the domain alone, whose leakage
falls steeply as the rail falls, so the size still fixes it. For the domain of
2 µA, dream at 0.3 of VDD takes 16 × 0.42/19.82 in series.

The domain's leakage is scaled from the rated domain's unit block, so the
command assumes that your domain's leakage follows the rail as that block's
does (chains of standard-threshold inverters). ``--headers`` gives the number
of off ``header_x4`` beside the mode cell (12 by default), whose off current
enters equation (5) with the cell's own main switch. By the fits it is under
0.01 % of the rated domain's leakage at drops of 0.38, 0.90 and 1.45 V at tt
and ss, so the count hardly moves the size. Add ``--out sizes.toml`` to have
the sizes written to a file as well.

A leakage or rail that is not a positive number, or a rail outside (0, 1), is
refused too, and nothing is printed or written. To use the sizes, set ``DREAM``
and ``SLEEP`` in ``ogee/circuits.py`` to (W, L, devices in series), run ``make
views``, and run the mode bench (``doc/mode_benches.rst``) on a domain of your
own. Note that the ss prediction is not a design figure. The bench's is.

Equations for a header
----------------------

The paper writes its equations for a footer. In a header the switch drop
VDD − V\ :sub:`rail` takes the place of V\ :sub:`V-GND`, and the off main
switches feed the rail beside the mode device. Below, D is that drop, v\
:sub:`t` = kT/q at the corner's temperature, and W/L of a stack of n devices is
W/(n·L).

.. list-table::
   :header-rows: 1

   * - Equation
     - As used
   * - (1) mode device, linear region
     - I = µC\ :sub:`ox` (W/L) ((VDD − V\ :sub:`THC`) D − D²/2), held at its
       peak past D = VDD − V\ :sub:`THC`
   * - (2) domain leakage
     - I\ :sub:`2` = I\ :sub:`0` (1 − e\ :sup:`−V_rail/v_t`) e\ :sup:`(V_rail − VDD)/(n v_t)`,
       in series with a low-rail term I\ :sub:`L` = I\ :sub:`1` e\ :sup:`V_rail/(n_L v_t)`:
       I = I\ :sub:`2` I\ :sub:`L` / (I\ :sub:`2` + I\ :sub:`L`)
   * - (3) off main switch
     - I = I\ :sub:`0` (1 − e\ :sup:`−D/v_t`) e\ :sup:`V_SG/(n v_t)`, at V\
       :sub:`SG` = 0 in use
   * - (5) mode device size
     - W/L = 2 (I\ :sub:`domain` − I\ :sub:`switches`) / (µC\ :sub:`ox` (2
       (VDD − V\ :sub:`THC`) D − D²))
   * - (7) wake-up time constant
     - T = 2 C L (ln 2(VDD − V\ :sub:`TH`) − ln \|D − 2(VDD − V\ :sub:`TH`)\|)
       / (µC\ :sub:`ox` W D)

In equations (2) and (3) the threshold and V\ :sub:`off` enter only as the
factor e\ :sup:`−(V_TH + V_off)/(n v_t)`. A DC sweep sets that product with I\
:sub:`0` and cannot part them, so the fit folds V\ :sub:`TH` + V\ :sub:`off`
into I\ :sub:`0`. I\ :sub:`0` of equation (2) is then close to the unit block's
leakage at VDD, and that of equation (3) to one finger's off current at a large
drop. The signs of equation (2) are set so that the leakage falls with the
rail, as every sweep shows.

Under about 0.15 of VDD the unit block's inner nodes lose their logic levels,
and its leakage falls about a decade every 85 mV at tt and 115 mV at ss, where
above that level a decade takes 0.83 V and 1.46 V (n v\ :sub:`t` ln 10 of the
fit). The low-rail term, in series, carries that part, so one fit holds from
0.02 of VDD to VDD. Without it equation (2) could be fitted only from 0.2
of VDD, and it put both ss rails near ground (0.002 and 0.026 of VDD against
the bench's 0.085 and 0.148), since every ss mode rail lies under that level.

In equation (7), T is a time constant, so it is compared with the time that
the rail takes to cover 63 % of its step to active, not with the time to 95 % of
VDD. The device that charges the rail is the domain's thirteen main switches
in parallel (208 fingers of pfet_01v8_hvt 1.91/0.15), with the fit of one
finger, and C is the rail's capacitance, measured in each wake-up transient as
the supply's charge over the rail's swing, less the leakage at the start.

Fits
----

``python -m ogee.study fit`` runs three ngspice decks at tt and at ss, each in
its own process with one thread, and fits them with
``scipy.optimize.least_squares``. It writes ``build/study/fitted.toml``, and
``signoff run`` holds the committed ``ogee/study/fitted.toml`` equal to it. The
drain or rail is swept from 0 to VDD in steps of 20 mV.

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Fitted
   * - ``on``
     - pfet_01v8_lvt of W = 0.42 µm at L = 0.35, 0.5, 1, 2, 5, 10 and 20 µm
       and at the drawn mode devices' lengths, and one finger of the main
       switch, each with \|V\ :sub:`GS`\| = VDD
     - µC\ :sub:`ox` and V\ :sub:`THC` (V\ :sub:`TH` for the main switch) of
       equation (1), on relative error, up to 0.8 of VDD − V\ :sub:`TH`
   * - ``off``
     - one finger of the main switch with its gate at VDD, VDD − 0.1 V and
       VDD − 0.2 V, at gmin 1e-17 and again at 1e-16
     - I\ :sub:`0` and n of equation (3), on the log of the current, over
       every point above 1e-14 A
   * - ``unit``
     - the unit block of the rated domain at all eight input vectors, rail
       swept, at both gmins
     - I\ :sub:`0`, n, I\ :sub:`1` and n\ :sub:`L` of equation (2) at the
       worst-leak vector, on the log of the current, from 0.02 of VDD up

A leakage point that moves by more than 1 % between the two gmins stops the
fit, as does a sweep that is missing, garbled or cut short. Between the fitted
lengths, the size command interpolates µC\ :sub:`ox` and V\ :sub:`THC` in log
L. These are the fitted parameters of ``make study`` in the clean-clone CI run
of commit 8ae2803, as the committed file holds them.

.. list-table:: Equation (1), pfet_01v8_lvt of W = 0.42 µm
   :header-rows: 1

   * - L (µm)
     - tt µC\ :sub:`ox` (µA/V²)
     - tt V\ :sub:`THC` (V)
     - ss µC\ :sub:`ox` (µA/V²)
     - ss V\ :sub:`THC` (V)
   * - 0.35
     - 64.7
     - 0.542
     - 49.9
     - 0.527
   * - 1
     - 80.9
     - 0.613
     - 63.2
     - 0.597
   * - 3.3 (sleep)
     - 92.0
     - 0.708
     - 64.8
     - 0.650
   * - 11.43 (dream)
     - 94.7
     - 0.741
     - 63.8
     - 0.665
   * - 20
     - 94.7
     - 0.747
     - 63.8
     - 0.673

Every lvt fit holds within 0.22 % RMS. The file holds the other lengths too.

.. list-table:: Main switch and domain
   :header-rows: 1

   * - Fit
     - tt
     - ss
     - RMS error, tt and ss
   * - (1), main switch finger 1.91/0.15
     - µC\ :sub:`ox` 45.3 µA/V², V\ :sub:`TH` 0.977 V
     - µC\ :sub:`ox` 38.2 µA/V², V\ :sub:`TH` 0.865 V
     - 0.21 %, 0.19 %
   * - (3), off main switch finger
     - I\ :sub:`0` 2.13e-14 A, n 2.37
     - I\ :sub:`0` 3.64e-13 A, n 1.33
     - 131 %, 48 %
   * - (2), unit block at vector 111
     - I\ :sub:`0` 1.93 nA, n 14.0; I\ :sub:`1` 5.38e-14 A, n\ :sub:`L`
       1.21
     - I\ :sub:`0` 10.8 nA, n 19.7; I\ :sub:`1` 4.69e-12 A, n\ :sub:`L`
       1.34
     - 5.9 %, 4.6 %

Equation (3) fits poorly, because at V\ :sub:`SG` = 0 the hvt finger's drain
current rises a hundredfold over the last volt of drop (drain-induced barrier
lowering and gate-induced drain leakage), which the equation does not hold. It
costs nothing in the size, because the off switches carry under 0.01 % of the
domain's current. The n of equation (2) is not a subthreshold slope factor: it
carries the rail's whole effect on the domain's leakage, which is weak.

Library sizes
-------------

The centres of ``mmhead_2m``'s tt bands are 0.50 of VDD for dream and 0.79
for sleep. The earlier devices, 0.42/18 and 0.42/2, parked the rail at 0.531
and 0.844 of VDD, 0.031 and 0.054 from those centres, so they are replaced by
the size command's devices for the rated domain::

    python -m ogee.study size --domain-ua 10 --rail dream=0.50 --rail sleep=0.79

which, on the fit without the low-rail term of equation (2), gave 2 × 0.42/11.43
in series for dream and 0.42/3.3 for sleep. On the committed fit it gives 2 ×
0.42/11.55 and 0.42/3.29, 1 % apart in W/L. The drawn devices park the rail at
0.494 and 0.787 of VDD at tt, within 0.03 of VDD of both centres, so they
stand. pytest holds the bench's tt rails within 0.03 of the centres
(``tests/test_study.py``), and the drawn W/L within 2 % of the command's
(``tests/test_mode_study.py``). The dream stack and the longer sleep gate widen
the cell from 65 to 79 sites (36.34 µm). Every mode row of the specification
holds at tt and ss with these devices (``doc/mode_benches.rst``).

Equation (5) against the bench
------------------------------

``python -m ogee.study check`` runs the mode bench of ``mmhead_2m`` and of
``mmhead_4m`` at tt and ss on ``build/extracted`` and compares the rail that
equation (5) predicts for each drawn mode device, with the rated domain of 5946
unit blocks, with the bench's settled rail. These are its figures for
``mmhead_2m`` in ``make study`` of the clean-clone CI run of commit 8ae2803.
The figures of ``mmhead_4m`` follow in their own section.

.. list-table:: Rail as a share of VDD
   :header-rows: 1

   * - Corner
     - Mode
     - Device
     - Equation (5)
     - Bench
     - Error
   * - tt
     - dream
     - 2 × 0.42/11.43
     - 0.502
     - 0.494
     - +0.008
   * - tt
     - sleep
     - 0.42/3.3
     - 0.790
     - 0.787
     - +0.002
   * - ss
     - dream
     - 2 × 0.42/11.43
     - 0.081 (flagged)
     - 0.085
     - −0.004
   * - ss
     - sleep
     - 0.42/3.3
     - 0.150 (flagged)
     - 0.148
     - +0.003

The equation lands within 0.008 of VDD at both corners. At ss both rails are
flagged, because the domain leaks six times more at VDD, each device saturates,
and the rail falls to 0.085 and 0.148 of VDD. There the prediction rests on the
device's current held at its peak and on the low-rail term of equation (2), not
on equation (5) itself, so the ss bands are still held by the bench.

Equation (7) against the transient
----------------------------------

.. list-table:: Wake-up to active, from the same run
   :header-rows: 1

   * - Corner
     - Start
     - Drop (V)
     - C (pF)
     - Equation (7) (ns)
     - 63 % (ns)
     - Ratio
     - 95 % of VDD (ns)
   * - tt
     - snore (flagged)
     - 1.787
     - 140.9
     - 3.22
     - 3.34
     - 0.96
     - 7.00
   * - tt
     - dream (flagged)
     - 0.910
     - 147.7
     - 2.18
     - 2.31
     - 0.94
     - 4.54
   * - tt
     - sleep
     - 0.383
     - 149.0
     - 1.72
     - 1.76
     - 0.98
     - 2.49
   * - ss
     - snore (flagged)
     - 1.600
     - 144.2
     - 4.34
     - 4.56
     - 0.95
     - 9.50
   * - ss
     - dream (flagged twice)
     - 1.464
     - 149.9
     - 10.80
     - 4.54
     - 2.38
     - 9.18
   * - ss
     - sleep (flagged)
     - 1.364
     - 154.0
     - 5.86
     - 4.48
     - 1.31
     - 8.91

A start is flagged when its drop exceeds VDD − V\ :sub:`TH` of the main switch
(0.823 V at tt, 0.735 V at ss), where the switches start saturated and equation
(7) does not hold. The one start inside the equation's range, sleep at tt, lands
within 3 %, and pytest holds it within 20 % (``tests/test_study.py``). The
flagged starts at tt still land within 6 %, while at ss the dream start sits 6
mV from the equation's pole at D = 2(VDD − V\ :sub:`TH`), where the last few mV
of V\ :sub:`TH` set the time, and is off by a factor of 2.4. A start within
0.05 V of the pole is flagged, and at the pole itself the equation gives an
infinite time. The comparison is reported and gates nothing.

The four-mode header
--------------------

The mode devices of ``mmhead_4m`` were sized at the centres of its tt bands with
the stacks folded into three strips::

    python -m ogee.study size --domain-ua 10 --strips 3 --rail dream=0.275 --rail sleep=0.51 --rail slumber=0.71 --rail nap=0.86

These are the check's figures for ``mmhead_4m`` in a run of ``python -m
ogee.study check --workers 4`` on the cells of commit 7d4c0dd, and the same run
on the cells of commit 214a0d4 gave them again. Its figures for ``mmhead_2m`` in
the same runs equal those above to the last digit.

.. list-table:: Rail of mmhead_4m as a share of VDD
   :header-rows: 1

   * - Mode
     - Device
     - tt: equation (5)
     - tt: bench
     - ss: equation (5)
     - ss: bench
   * - dream
     - 6 × 0.42/12.1
     - 0.275 (flagged)
     - 0.286
     - 0.048 (flagged)
     - 0.047
   * - sleep
     - 3 × 0.42/7.34
     - 0.510
     - 0.502
     - 0.082 (flagged)
     - 0.087
   * - slumber
     - 0.42/6.2
     - 0.710
     - 0.703
     - 0.123 (flagged)
     - 0.126
   * - nap
     - 0.42/1.64
     - 0.860
     - 0.863
     - 0.212 (flagged)
     - 0.233

At tt the bench lands within 0.011 of VDD of each target, and dream, sized
from the peak of equation (1), is the farthest. At ss every device saturates
and nap is the farthest, 0.021 of VDD above the prediction. pytest holds each
tt rail inside its band and each drawn device to the size command's
(``tests/test_mode_study.py``).

.. list-table:: Wake-up of mmhead_4m to active, from the same run
   :header-rows: 1

   * - Corner
     - Start
     - Drop (V)
     - C (pF)
     - Equation (7) (ns)
     - 63 % (ns)
     - Ratio
   * - tt
     - slumber
     - 0.535
     - 148.5
     - 1.82
     - 1.89
     - 0.96
   * - tt
     - nap
     - 0.247
     - 150.1
     - 1.65
     - 1.66
     - 1.00
   * - ss
     - nap (flagged)
     - 1.228
     - 147.1
     - 4.27
     - 3.85
     - 1.11
   * - ss
     - sleep (flagged twice)
     - 1.461
     - 150.0
     - 10.28
     - 4.54
     - 2.26

The two starts inside the equation's range, slumber and nap at tt, land within
4 %. The starts from snore, dream and sleep at tt are flagged and land within
6 %. At ss every start is flagged, and the sleep start lies within 0.05 V of the
pole, as the dream start of ``mmhead_2m`` does.

Running the study
-----------------

``make study`` runs, after ``signoff extract``::

    python -m ogee.study domain --out build
    python -m ogee.study fit --out build
    python -m ogee.study check --fit build/study/fitted.toml --out build

The first sizes the rated domain (``doc/mode_benches.rst``), the second writes
the fits, and the third writes both tables of each cell to
``build/study/check/check.txt``, with each bench run in
``build/study/check/CELL/tt/`` and ``ss/``. A run keeps its printed figures in
``bench.out`` and its progress in ``bench.err``. The check runs two benches at
once with four ngspice decks each, and ``--workers`` sets the total. The study
stage took 40 s on 8 cores in that CI run, with ``mmhead_2m`` alone. With both
cells, the check took 2 min 40 s and 3 min 11 s in those two runs with
``--workers 4``, on 8 cores that other work shared. ``tests/test_mode_study.py``
holds the fits against synthetic sweeps made with equations (1) to (3), which
they recover within 1 %, the readers against missing, truncated and garbled
sweeps, equations (1), (5) and (7) against hand calculations, and the size
command's range, stacks and refusals.
