# ogee-switch

ogee-switch is a SKY130 standard-cell library for power gating.
A Python generator draws every cell with gdstk from one rule table (`ogee/rules.py`) and writes its GDS, LEF and CDL.
The cells are then characterised with ngspice on the netlists that `signoff extract` writes, which gives their Liberty and Verilog views.
The central cell is the multi-mode header of A Robust and Reconfigurable Multi-Mode Power Gating Architecture (section III): an hvt main switch connects the always-on supply KAPWR to the switched rail VPWR, and small lvt mode devices park VPWR at intermediate levels during short idle periods.

## Getting started

On a machine with the tools listed below, two commands cover everything:

```
make          # builds the library: GDS, LEF, CDL, Liberty at tt and ss, and Verilog, in build/
make test     # builds, routes the gated block, runs signoff run signoff/ogee.toml and pytest, then routes the minimal block
```

Both start with `make setup`, which makes `.venv` with the pinned packages of `requirements.txt`.
CI runs `bash .ci/run`, which calls `make test`, prints the time of each stage and then prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Magic, netgen, KLayout | DRC, LVS and extraction, called by `signoff` |
| ngspice | the characterisation, and simulation called by `signoff` |
| OpenSTA, Yosys | read the Liberty files, called by `signoff` |
| OpenROAD | places and routes the gated block (`make block`) |
| Icarus Verilog | compiles and simulates the Verilog models in pytest |
| Python 3.11 | the generator, the characteriser and the project's own checks |
| gdstk, numpy, scipy, jinja2, pytest, klayout | Python packages, pinned in `requirements.txt` |

The `klayout` Python package reads the built GDS for the supply-track check and streams the routed block.
Every package named by the library's requirements is served, so none is replaced.

`signoff run` prints `SIGNOFF OPEN` while every failing item stands in `signoff/pending` with its reason.
That is not a sign-off, and no release is cut while the list holds a row.
The specification bounds the area of each planned cell in sites, as a goal.
A goal on a cell that is not drawn yet fails, because the run measures no area for it, so each such cell stands in the list under `ogee:goals:` with a plain reason: the isolation cells `iso0_1` and `iso1_1` and the retention flip-flop `rdff_1` of later releases.

## Cells

Cells are named `ogee__<cell>`.
This landing holds release 1a's five central cells and release 1b's buffer, ties, fills, headers of drive 1 and 16, and `mmhead_4m`.
Sizes are from the built LEF, and the nearest kit cell is the `sky130_fd_sc_hd` cell of the same function.

| Cell | Function | Devices (W/L in µm) | Pins | Row | Size (µm) | Nearest kit cell |
|---|---|---|---|---|---|---|
| `ogee__inv_1` | Y = !A | nfet_01v8 0.65/0.15, pfet_01v8 1.0/0.15 | A, Y | logic | 1.38 × 4.08 | `inv_1` |
| `ogee__buf_2` | X = A | nfet_01v8 0.42 and 2 × 0.65, pfet_01v8 0.64 and 2 × 1.0 | A, X | logic | 1.84 × 4.08 | `buf_2` |
| `ogee__tiehi` | HI = 1 | nfet_01v8 0.42, pfet_01v8 0.42 | HI | logic | 1.38 × 4.08 | `conb_1` |
| `ogee__tielo` | LO = 0 | nfet_01v8 0.42, pfet_01v8 0.42 | LO | logic | 1.38 × 4.08 | `conb_1` |
| `ogee__fill_1`, `_2`, `_4` | rails, wells and implants of a logic row | | | logic | 0.46, 0.92, 1.84 × 4.08 | `fill_1`, `_2`, `_4` |
| `ogee__tap` | ties nwell to VPWR and substrate to VGND | | | logic | 0.46 × 4.08 | `tapvpwrvgnd_1` |
| `ogee__header_x1` | KAPWR to VPWR while SLEEP is low, rated 0.075 mA | pfet_01v8_hvt, 4 × 1.91/0.15 | SLEEP, KAPWR | switch | 3.22 × 4.08 | none; `sky130_fd_sc_hd` has no power switch |
| `ogee__header_x4` | KAPWR to VPWR while SLEEP is low, rated 0.3 mA | pfet_01v8_hvt, 16 × 1.91/0.15 | SLEEP, KAPWR | switch | 8.28 × 4.08 | none |
| `ogee__header_x16` | KAPWR to VPWR while SLEEP is low, rated 1.2 mA | pfet_01v8_hvt, 64 × 1.91/0.15 | SLEEP, KAPWR | switch | 28.98 × 4.08 | none |
| `ogee__mmhead_2m` | the header_x4 switch plus dream (MODE0B) and sleep (MODE1B) mode devices | pfet_01v8_hvt, pfet_01v8_lvt 2 × 0.42/11.43 in series and 0.42/3.3 | SLEEP, MODE0B, MODE1B, KAPWR | switch | 36.34 × 4.08 | none |
| `ogee__mmhead_4m` | the header_x4 switch plus dream (MODE0B), sleep (MODE1B), slumber (MODE2B) and nap (MODE3B) mode devices | pfet_01v8_hvt, pfet_01v8_lvt 6 × 0.42/12.1 and 3 × 0.42/7.34 in series, 0.42/6.2 and 0.42/1.64 | SLEEP, MODE0B to MODE3B, KAPWR | switch | 51.98 × 4.08 | none |
| `ogee__aobuf_4` | X = A, powered from KAPWR | nfet_01v8 0.42 and 3 × 0.5, pfet_01v8_hvt 1.33 and 3 × 1.2 | A, X, KAPWR | switch | 2.76 × 4.08 | `lpflow_clkbufkapwr_4` |
| `ogee__fillkapwr_1`, `_2`, `_4` | rails, wells, implants and the KAPWR track of a switch row | | KAPWR | switch | 0.46, 0.92, 1.84 × 4.08 | `fill_1`, `_2`, `_4` |

The two sets of fills are named by their row.
`fill_1`, `_2` and `_4` belong in logic rows, and their nwell follows VPWR through the row's taps.
`fillkapwr_1`, `_2` and `_4` belong in the switch row, where they carry the KAPWR met2 track over their full width and tie nothing to VPWR, so that the track runs unbroken and the nwell stays on KAPWR through the n-taps of their neighbours.
Never place a `fillkapwr` cell in a logic row or a `fill` cell in the switch row.
In a flow that takes fills by a pattern, use `ogee__fill_*`, which does not match `fillkapwr`.
Both sets have LEF class CORE SPACER.

The tie cells hold their output through a second device, so that no gate is tied straight to a rail.
In `tiehi` a diode-connected nfet holds the gate of the pfet that drives HI at VGND, and `tielo` is its mirror.
A tie cell sits in a logic row, so its level falls with VPWR in sleep, and it must never drive a mode, trim or SLEEP pin (see Checks of the block).
While VPWR ramps up, the tie outputs follow it through a transistor and are not held at the rails as a resistor tie would hold them, so treat them as valid only once VPWR has settled.

`buf_2` and `aobuf_4` are drawn by one routine, `buffer` in `ogee/cells/buffer.py`, from the sizes `BUF_2` and `AOBUF_4` in `ogee/circuits.py` (first-stage n and p W, second-stage n and p W, and second-stage fingers).
The first stage's drain column is at the left and both stages share the next source column, so a cell is as wide as its gates at contacted pitch, with the 0.05 µm contact-to-gate spacing that the kit allows inside areaid.sc (licon.11a).
Where the stages' widths differ, the two gates beside the shared column stand 0.325 µm apart (poly.4 plus poly.7) instead of 0.27 µm.
The net between the stages runs on met1, so the contact band stays free for the A and X pins.
The X pin covers the whole li1 column of the output drain nearest a track, widened to that track, and the A pin reaches out of the band as far as li.3 from the source strips allows.
The N1 contact's met1 pad is long in y and narrow in x, and the p-source straps start high enough to keep m1.2 from a wire on the first met1 track over the band (y = 1.87 µm).
A router's L1M1 via therefore lands on each pin at two or more met1 track or half-track points, and it can leave X sideways on that track.
The routine refuses a second stage of fewer than 2 fingers, an n device wider than the 0.74 µm window, and a p device too wide to leave room for the li1 that joins the outputs.
`aobuf_4` has the left-edge KAPWR n-tap of every switch cell, with its VGND p-tap below it, and its three second-stage fingers are what fit 6 sites.

`aobuf_4` is sized against the kit's `lpflow_clkbufkapwr_4`, which is 6 sites wide with no ties of its own.
`make compare` prints the table below from the tt Liberty of both, at an input slew of 0.0531 ns, with the kit's energies moved to this library's split (see Checks of the project's own).
The figures are from `make compare` at this landing.

| Figure at tt | `aobuf_4`, 5 fF | kit, 5 fF | ratio | `aobuf_4`, 50 fF | kit, 50 fF | ratio | Limit |
|---|---|---|---|---|---|---|---|
| cell_rise (ps) | 116.35 | 123.00 | 0.946 | 214.19 | 220.38 | 0.972 | 1.0 |
| cell_fall (ps) | 118.23 | 135.49 | 0.873 | 192.82 | 211.06 | 0.914 | 1.0 |
| rise_power (fJ) | 18.98 | 20.27 | 0.936 | 20.40 | 20.96 | 0.973 | 1.1 |
| fall_power (fJ) | 26.20 | 24.23 | 1.081 | 28.00 | 27.53 | 1.017 | 1.1 |

The mode pins are active low.
With SLEEP high, MODE0B low selects dream, MODE1B low selects sleep, and both high give snore.
Each mode is a series stack of equal lvt devices, whose W, L and number in series are `DREAM` and `SLEEP` in `ogee/circuits.py`. The mode study's size command set them for the rated domain at the centres of the tt bands (see Mode study below). The generator draws a stack as gates on one diffusion strip with no contact between them, all tied to the mode pin through one poly contact.

Release 1b adds `mmhead_2r` and `footer_x4` as well.
The mode bench of `mmhead_2m` (see Mode bench below) meets every row of the cell at tt and ss.

### Four-mode header

`mmhead_4m` gives a domain four intermediate rails, so that an idle period of any length finds a level whose leakage and wake-up suit it.
Hold SLEEP high and drive one mode pin low at a time.

| Mode | SLEEP | MODE0B | MODE1B | MODE2B | MODE3B |
|---|---|---|---|---|---|
| active | 0 | 1 | 1 | 1 | 1 |
| nap | 1 | 1 | 1 | 1 | 0 |
| slumber | 1 | 1 | 1 | 0 | 1 |
| sleep | 1 | 1 | 0 | 1 | 1 |
| dream | 1 | 0 | 1 | 1 | 1 |
| snore | 1 | 1 | 1 | 1 | 1 |

The mode devices are `MODES_4M` in `ogee/circuits.py`. The size command set them for the rated domain at the centres of the tt bands with

```
python -m ogee.study size --domain-ua 10 --strips 3 --rail dream=0.275 --rail sleep=0.51 --rail slumber=0.71 --rail nap=0.86
```

which gives 6 × 0.42/12.1 in series for dream, 3 × 0.42/7.34 for sleep, 0.42/6.2 for slumber and 0.42/1.64 for nap.
Dream lies past VDD − V<sub>TH</sub> of its devices, where the command sizes from the saturated current (see Mode study).
With `--strips 3` a stack has a multiple of three devices, so that it folds into three equal strips.

The generator draws a stack with `series_stack` in `ogee/cells/stack.py`.
The n devices lie in up to three strips of diffusion of their width, one above another in the p-diffusion window, each strip carrying the same number of them, and li1 jumpers join the strips end to end.
The current enters at the bottom strip's KAPWR source, runs through every strip and leaves at the top strip's VPWR drain.
Gates that lie one above another are one poly plate, because they share the mode pin.
Where an even number of strips brings the drain back to the source's side, the top strip runs 0.385 µm further, so that its VPWR strap clears the KAPWR strap.
A stack of 5 or 7 devices cannot be shared equally among three strips and stays in one.
Nap and slumber are single devices that share one strip and its KAPWR source, as the modes of `mmhead_2m` do.

Folded, `mmhead_4m` is 51.98 µm wide.
The same devices with every stack in a line (`switch.mmhead_4m(circuit, max_strips=1)` in `ogee/cells/switch.py`) need 116.38 µm, and n-taps over the long strips to keep LU.3.

### Headers

Pick a header by the current of your domain: each unit of drive is rated 0.075 mA.
The three drives are one finger row of 4, 16 or 64 hvt fingers drawn by one routine, so they share the drop at their rated current.

| Figure | `header_x1` | `header_x4` | `header_x16` |
|---|---|---|---|
| Rated current | 0.075 mA | 0.3 mA | 1.2 mA |
| Drop at the rated current, tt / ss | 0.0224 / 0.0340 of VDD | 0.0224 / 0.0340 of VDD | 0.0224 / 0.0340 of VDD |
| Off current (SLEEP high, VPWR at 0 V), tt / ss | 5.08 / 4.92 pA | 20.3 / 19.7 pA | 81.3 / 78.7 pA |
| SLEEP capacitance at tt | 8.60 fF | 33.9 fF | 135 fF |
| Area | 13.14 µm² | 33.78 µm² | 118.24 µm² |
| Switch width per area | 0.582 µm/µm² | 0.905 µm/µm² | 1.034 µm/µm² |
| Switch width per area against `header_x4` | 0.64 | 1 | 1.14 |

The drop and off current are from `signoff sim signoff/ogee.toml header_xN --corner tt` (and `ss`) on the extracted netlists of the landing's build, the SLEEP capacitance is from `lib/ogee_tt.lib`, and the area is from the LEF.
The switch width is the fingers' total W (7.64, 30.56 and 122.24 µm).
Each cell spends the same width on its edge n-taps, so `header_x1` is the least dense and `header_x16` the densest.
Use `header_x1` to trim a domain's rating in small steps, and `header_x16` for a large domain with fewer cells.
`make check-em` finds `header_x16`'s VPWR rail the fullest path at its rating, 89 % of 1.344 mA, and each column's cuts and strap at most 6.5 % of theirs.
These limits are the kit's at a junction temperature of 90 °C, from its technology LEF, so the ratings hold up to that temperature. The kit gives no derating for the ss corner's 100 °C (design review, row 63).

The extracted netlists carry no wiring resistance, so the drop leaves out the metal, li1 and contacts.
At 1.2 mA the VPWR rail of `header_x16` (0.48 µm of met1, 28.98 µm long, at 0.125 Ω/square) adds about 1.2 mA × 7.5 Ω / 2 = 4.5 mV with the current spread along it and leaving by one end, 0.25 % of VDD at tt, by hand.
A second run, with the headers extracted with resistance (`parasitics = "rc"` on their `[[cell]]` entries, then `signoff sim`), gave drops of 0.0272, 0.0277 and 0.0284 of VDD at tt and 0.0394, 0.0400 and 0.0409 at ss for `header_x1`, `header_x4` and `header_x16`, all within the 0.05 limit, with the off currents unchanged.
The signed-off rows stay on the capacitance-only netlists because the mode bench reads the same extraction of `header_x4`, and its wake-up figures move with resistance (design review, row 66).

## Template

| Item | Value |
|---|---|
| Row | 4.08 µm, 12 met1 tracks at 0.34 µm |
| Site | `ogee_site`, 0.46 µm × 4.08 µm, CLASS CORE, SYMMETRY Y (`lef/ogee_site.lef`) |
| Rails | met1, 0.48 µm, VGND centred on y = 0 and VPWR on y = 4.08 µm, li1 and mcons beneath |
| Signal pins | li1, each covering a li1 track (x = 0.23 µm + 0.46 µm·k) over its full 0.17 µm width |
| KAPWR | met2 track from y = 2.32 µm to 3.12 µm over the full width, in every always-on cell |
| nwell | from y = 1.62 µm, 0.19 µm past the top and side edges |
| Implants | nsdm up to y = 1.225 µm, psdm from y = 1.665 µm, cut out around taps |
| hvtp, lvtn | over their devices only, at least 0.19 µm inside the side and top edges |
| Taps | logic cells carry none; a logic row needs an `ogee__tap` at least every 28 µm. Every switch-row cell carries its own KAPWR n-taps, one at its left edge and more between devices or at its right edge where its p-diffusion needs them, or over a mode stack whose diffusion strip is too long for taps at its ends, so that no p-diffusion lies more than 15 µm from the centre of an n-tap contact (LU.3, which Magic checks as 14.915 µm from the contact's edge) |

Logic rows tie their nwell to VPWR through `ogee__tap`, so it follows the switched rail down in sleep.
Always-on cells sit in the switch row and tie their own nwell to KAPWR and their substrate to VGND, so a switch row needs no tap.
The generator measures each switch cell's greatest distance from p-diffusion to an n-tap contact as it draws the cell (`ogee/checks/latchup.py`), and stops if it is past LU.3's reach. `mmhead_2m` has n-taps at both edges and one between its main switch and its mode devices, 13.938 µm from its farthest p-diffusion.
`mmhead_4m` has n-taps at both edges and one between its sleep and dream stacks, 12.820 µm from its farthest p-diffusion, the right end of its nap and slumber strip.
A switch row must face logic rows across its VGND rail only, because the two kinds of row hold their nwells at different potentials.
Mode, trim and SLEEP pins must be driven by block ports, either straight or through `aobuf_4` cells, and every `aobuf_4` input must trace back to a port the same way, never to a cell in a logic row.
Place VPWR and KAPWR straps by the summed rated current of all the switches between two straps, so that no rail carries more than 2.8 mA/µm (1.34 mA on a 0.48 µm VPWR rail, 2.24 mA on the 0.8 µm KAPWR track). A switch's current meets the rails along its finger row (1.72, 6.88 and 27.52 µm wide in `header_x1`, `header_x4` and `header_x16`, and 6.88 µm in `mmhead_2m` and `mmhead_4m`), so count the part of a cell between two straps as its rating times that part's width over the finger row's, and at most its whole rating.
The block flow places its KAPWR straps by this rule, as Floorplan under Routed block describes.

## Characterisation

`make lib` runs one ngspice process for each cell and corner, with every point of that cell in one `.control` block, in its own folder under `build/char/CORNER/CELL/`.
As many run at once as the machine has cores, each with `set num_threads=1`.
The decks are jinja2 templates in `ogee/char/templates/`, and they read `build/extracted/CELL.spice` with the kit's models from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.
The corners are those of the locked limits.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 25 °C |
| ss | ss | 1.60 V | 100 °C |

Every deck sets `gmin=1e-15` and `abstol=1e-15`.
The figures are defined as follows.

| Figure | Definition |
|---|---|
| Delay | input at 50 % to output at 50 %, with a straight input ramp whose 20 to 80 % time is the table's slew |
| Slew | output from 20 % to 80 % |
| Index grid | the kit's seven input slews (0.01 ns to 1.5 ns), and the kit's seven `inv_1` loads (0.0005 pF to 0.181 pF) times the cell's drive |
| Pin capacitance | charge from the input's source over the edge and the window after it, over VDD, at the third slew (0.0531 ns); the pin rises from a settled low level and falls once the window has passed, which is 1 ns in a switch cell and 0.53 ns in a logic cell, whose output then drives the least load |
| Internal energy | energy from the supply pins over the edge's window, less leakage, and less the load's C·VDD² on the edge that charges it |
| Leakage | power from the supply pins at DC, for every input state; `cell_leakage_power` is the greatest state |
| Max capacitance | the greatest load at which every output transition, at every input slew, stays within the 1.5 ns max transition, found on a straight line between the two loads either side of the crossing; the greatest load of the grid where no transition crosses |
| Switch leakage | as leakage, with the switched rail held at the far rail (VPWR at 0 V) when every device of the cell is off, and at the level of the supply it switches (KAPWR's) in every other state |
| Switch pin energy | energy from the supply pins over a gate edge and the 1 ns after it, the switched rail held at the level of the supply it switches; the driver's own charge is left to the pin capacitance |

A mode pin that drives a series stack (MODE0B of `mmhead_2m`, MODE0B and MODE1B of `mmhead_4m`) draws charge for hundreds of nanoseconds after that 1 ns window while the stack's inner nodes settle, so its settled charge and energy per edge are larger in size than its Liberty figures.

Leakage operating points run at `gmin=1e-17` and again at ten times that, and a move of more than 1 % stops the characteriser, which then writes no Liberty.
A state whose supply current stays under a floor in both runs is given in Liberty as that bound times VDD, not as a reading.
The floor is 1e-14 A, or ten times the operating point's residue (the sum of all its source currents) where that is larger, because ngspice leaves about 1e-15 A of floating-point residue in these cells.
This is the case for the on and mode states of the switch cells, whose devices then have no voltage across them.
Note that a mode state's figure is therefore the cell's leakage with the rail at KAPWR's level, not at the level the mode parks it at, which at ss reads far below the cell's real leakage (design review, row 18).
The mode bench now gives each mode's settled rail, but the characteriser does not measure the mode states there yet.

A cell with no input (`tiehi`, `tielo`) is run for leakage alone, in its one state, with the same gmin guard and floor.
Its Liberty cell gives that state as `cell_leakage_power` with no `leakage_power` group, as the kit's `conb_1` does, and its output pin has the function `"1"` or `"0"`, the `max_capacitance` of a drive-1 cell (0.181 pF), related pins and a `power_down_function`, but no arc.
Cells with no devices (`tap` and the fills) are not simulated, and their Liberty cell holds only the area from the LEF and the pg_pins.
A logic-row fill types VPB as `nwell` and VNB as `pwell` on the device layer, as the logic cells do.
`fillkapwr_1`, `_2` and `_4` give KAPWR as `backup_power` and VPWR as `primary_power`, as the kit's `lpflow_decapkapwr` cells do, and carry no `always_on`, because they hold no logic to keep powered.

Every Liberty file declares its internal energy split with the kit's own attribute, `switching_power_split_model : "false"`, which here means that the load's whole C·VDD² is taken out of the rising output edge.
The kit's libraries declare `"true"` and take half of it out of each edge, so their `fall_power` goes negative at large loads.

Every ngspice run reads the kit's start-up lines (`set ngbehavior=hsa`, `set ng_nomodcheck`), which `signoff` sets for its own runs too, from a `.spiceinit` in `spiceinit/` beside its deck, and a run whose log lacks the kit's compatibility mode fails.
Without them the leakage at ss read about 4 % below `signoff`'s (design review, row 25).

`make verilog` writes `build/verilog/ogee__CELL.v` from the tt Liberty.
Each specify delay is the table's value at the third slew and the third load (index 2 of 0 to 6), and power pins sit under `USE_POWER_PINS`.
Under `USE_POWER_PINS` an output reads x while its cell's supply is off, that is unless VPWR (KAPWR in `aobuf_4`) is 1 and VGND is 0, as the output's `power_down_function` says.
A switch cell drives VPWR from KAPWR while SLEEP is low and leaves it at z in snore.
In `mmhead_2m` a mode state drives VPWR to x, because the rail is parked between the rails.
A tie cell's model drives its Liberty function as a constant (`assign HI = 1'b1;`) with no specify block, and a fill's model, like the tap's, declares only its power pins, under `USE_POWER_PINS`.

`aobuf_4` is `always_on`, with KAPWR as its `backup_power` pg_pin and VPWR as `primary_power`, as in the kit's lpflow cells, and both its pins are related to KAPWR.
The switch cells carry `switch_cell_type : coarse_grain`, VPWR as an `internal_power` pg_pin with `switch_function : "SLEEP"` and `pg_function : "KAPWR"`, and `switch_pin : true` on SLEEP and the mode pins.
signoff replaces their logic and arcs checks with their benches (the decks `benches/header_x1.sp`, `header_x4.sp` and `header_x16.sp`, which `python -m ogee.char.switch_bench` writes from the circuits' rated currents, and the mode bench, `python -m ogee.study bench mmhead_2m`), so some of their Liberty figures are compared in pytest instead.
`tests/test_compare.py` holds the SLEEP capacitance of the three headers and the SLEEP edge energy of `header_x4` against hand calculations, and the leakage of `header_x4` at tt and ss against a second simulation.
It compares no mode pin's figures.

| Bench figure (`signoff sim signoff/ogee.toml BENCH --corner CORNER`) | tt | ss | Limit |
|---|---|---|---|
| `header_x1`, `header_x4`, `header_x16` drop at 0.075, 0.3 and 1.2 mA | 0.0224 of VDD | 0.0340 of VDD | ≤ 0.05 |
| `header_x1`, `header_x4`, `header_x16` rated over off current | 1.48e7 | 1.53e7 | ≥ 1e5 |
| `mmhead_2m` main switch drop at 0.3 mA | 0.0224 of VDD | 0.0340 of VDD | ≤ 0.05 |
| `mmhead_2m` rail in snore, dream, sleep | 0.0072, 0.494, 0.787 of VDD | 0.00007, 0.085, 0.148 of VDD | ≤ 0.15, 0.35–0.65, 0.70–0.88 at tt; ≤ 0.10, 0.04–0.25, 0.12–0.55 at ss |
| `mmhead_4m` main switch drop at 0.3 mA | 0.0224 of VDD | 0.0340 of VDD | ≤ 0.05 |
| `mmhead_4m` rail in snore, dream, sleep, slumber, nap | 0.0072, 0.286, 0.502, 0.703, 0.863 of VDD | 0.00008, 0.047, 0.087, 0.126, 0.233 of VDD | ≤ 0.15, 0.15–0.40, 0.40–0.62, 0.62–0.80, 0.80–0.92 at tt; ≤ 0.10, 0.02–0.12, 0.05–0.18, 0.08–0.25, 0.12–0.45 at ss |
| `mmhead_4m` least gap, least leak ratio, snore overhead | 0.137, 1.77, 1.011 | 0.039, 3.43, 1.078 | ≥ 0.05, ≥ 1.5, ≤ 1.25 at tt; ≥ 0.02, ≥ 1.5, ≤ 1.25 at ss |
| `mmhead_4m` wake-up time from dream, from nap, over that from snore | 0.809, 0.240 | 0.982, 0.838 | stretch rows: ≤ 0.63, ≤ 0.38 |

## Mode bench

The mode bench of `mmhead_2m` or `mmhead_4m` switches the rated domain, which leaks 10 µA at tt with its rail at VDD, with the cell and twelve `header_x4`.
It prints each mode's settled rail, the gaps between them, the KAPWR current ratios, the snore overhead, the main switch's drop, and the wake-up from each mode.
`doc/mode_benches.rst` describes the domain and the bench, and gives every figure at tt and ss.

To run the bench at one corner, use

```
signoff sim signoff/ogee.toml mmhead_2m --corner tt
```

which prints its figures and leaves its decks, logs and waveforms under `build/signoff/ogee-gated_block.sim.mmhead_2m/`.
Give `mmhead_4m` in place of `mmhead_2m` for the four-mode header.
The bench runs at most four ngspice decks at once, each on one thread.
`make study` writes `build/study/rated_domain.sp`, the number of unit blocks in the domain, from the unit block's leak table at tt, and `signoff run` holds the committed `benches/rated_domain.sp` equal to it.

## Mode study

The mode study fits equations (1) to (3) of A Robust and Reconfigurable Multi-Mode Power Gating Architecture to the kit's models and sizes a mode device by equation (5) for your own domain.
From the project's root, with the Python of `.venv`, give the domain's leakage at tt with its rail at VDD and the rail you want in each mode, as a share of VDD:

```
python -m ogee.study size --domain-ua 10 --rail dream=0.50 --rail sleep=0.79
```

It prints, for each mode, the W/L, the device or series stack that realises it, and the rail that equation (5) predicts at tt and ss, flagged where the equation does not hold.
A device that parks the rail more than VDD − V<sub>TH</sub> below VDD is saturated, so its current stays at the peak of equation (1), and the command sizes it from that peak.
A device weaker than 0.42/20.2 becomes a series stack of equal devices, and `--strips N` gives every stack a multiple of N devices, for a stack that the generator folds into N strips.
It reads the fits in `ogee/study/fitted.toml`, which `make study` writes again (`python -m ogee.study fit`) and `signoff run` holds equal.
`make study` also runs `python -m ogee.study check`, which compares equation (5) and equation (7) with the mode bench at tt and ss.
`doc/mode_study.rst` is the guide, with the fitted parameters and both comparisons.

## Routed block

`make block` places and routes a gated block of the library's cells and streams it to GDS.
The `routed` check of `signoff run` then holds the block to the kit's DRC in Magic and KLayout and to LVS against the routed database, and checks that it uses every row cell as now drawn.
Nothing of the routed result is committed.

### Routing your own block

To route a block of your own, give its netlist and its top module:

```
make block NETLIST=path/to/my_block.v TOP=my_block
signoff run signoff/ogee.toml --only routed -D block=my_block
```

The results go to `build/block/TOP/`: `TOP.odb`, `TOP.def`, `TOP.gds`, `TOP_routed.v`, the plan `plan.tcl`, the supply report `power.txt` and the flow's log `flow.log`.
Without `NETLIST` and `TOP`, `make block` routes the committed `block/gated_block.v`.
The second command holds the block to the routed check alone, under the run name `ogee-my_block`.
That check also wants every row cell of the library in the block, so a block that leaves one out routes but is not signed off, and the netlist check notes each cell it leaves out.

Your netlist must be one flat module of structural Verilog, with scalar nets and connections by pin name, and only the library's cells.
Leave the supply pins out, because the flow connects VPWR, VGND, KAPWR, VPB and VNB by name.
Leave the taps out as well, because the flow inserts the logic rows' taps itself, and it refuses a netlist that places `ogee__tap`.
Every SLEEP, MODE0B and MODE1B pin must be driven by a block port, either straight or through `aobuf_4` cells, and so must the input of every `aobuf_4`, whatever it drives. Each net must have one driver.
A tie cell may drive logic and output ports, but never one of these pins, because it sits in a logic row and its level falls with VPWR in sleep. To hold a mode pin at a constant level, tie it at a block port.
No net may load its driver past the driver's `max_capacitance` at tt or ss. One `aobuf_4` drives at most eleven SLEEP pins of `header_x4` (0.0335 pF each at ss against its 0.378 pF), or two of `header_x16` (0.133 pF each), so split a larger SLEEP net over more `aobuf_4` cells fed from the same port.
To widen the switch row, add switch-row fills (`fillkapwr_*`) to the netlist, and the order rule places them after the mode cells. The flow fills the logic rows' gaps itself, but if your block must use every row cell, as signoff's routed check asks, add one logic-row fill of each width as well.

`block/run.sh`, which `make block` calls, runs these steps and stops at the first that fails.

1. `ogee.checks.block_netlist` checks the netlist that the flow will read.
2. `python -m ogee.floorplan` plans the rows, the switch row's order, the taps and the KAPWR straps, and writes `plan.tcl`.
3. `block/flow.tcl` places and routes the block in OpenROAD and prints each step as it starts. Its settings are in `block/config.tcl` (the die margin, the routing layers and the seed).
4. It fails unless the detailed router reports 0 violations.
5. `block/stream.py` streams the GDS, and refuses placed cells whose outlines overlap, which is the sign of a cell missing from the LEF.
6. `ogee.checks.block_power` checks the supply ports and the electromigration of the switch row's rails and straps on `power.txt`, then solves the VPWR grid as a resistor network (see Checks of the block).

You can run the flow up to its orientation check alone with `OGEE_STOP_AFTER=floorplan`, or up to its KAPWR strap checks with `OGEE_STOP_AFTER=straps`.

### Floorplan

The switch row is the top row and the logic rows lie beneath it.
The core is exactly as wide as the switch row's cells, so the switch row has no gap.
The number of logic rows must be even, so that the switch row is R0 and faces a logic row across its VGND rail, and the flow stops if it is not.

| Item | Rule |
|---|---|
| Switch row order | the larger half of the headers, then the `aobuf_4` cells, then the mode cells, then the switch-row fills, then the other headers. `aobuf_4` cells sort by the pins they drive, headers by their rated current, and mode cells and fills by cell name, and equal keys keep their order in the netlist. Instance names never count. |
| Logic rows | the logic cells' area over half the area of one row less its taps (a utilisation of 0.5), rounded up to an even count, and at least 2 |
| Taps | n = ceil(W / 28 µm) in each logic row of width W, tap k at the site nearest (k + 0.5) × W / n. Every gap left after detailed placement is filled with `fill_4`, `fill_2` and `fill_1`, so that each logic row's nwell and implants stay whole. |
| VPWR and VGND straps | met4, 3.2 µm wide at a 20.24 µm pitch, centred 5.0 µm (VPWR) and 9.7 µm (VGND) from the core's left edge, with met1 followpins and met1-to-met4 via stacks. The plan counts the VPWR straps that lie wholly inside the core and gives pdngen that count, because pdngen otherwise lays one more that starts inside the core and ends past it |
| KAPWR straps | met4, 1.6 µm wide, over the die's full height with a port at each end, each centred in a gap between a VGND strap and the next VPWR strap, at least 1.5 µm from either |
| KAPWR line | met2 over the cells' KAPWR track across the switch row, with a met3 pad and 8 via2 and 8 via3 cuts under each KAPWR strap |

The KAPWR straps follow the strap rule of the template, by the summed rated current of the switch row's cells.
For n straps, strap k goes to the gap nearest (k + 0.5) × W / n.
The plan takes the least n for which every span of the KAPWR line (between two straps, or from a row end to its nearest strap) carries at most 2.24 mA (0.8 µm at 2.8 mA/µm), and every strap carries at most 3.84 mA (its 8 via2 and 8 via3 cuts at 0.48 mA) for the line between its neighbours.
A cell puts its rating on a span in the share of its finger row that the span could hold: its overlap with the span over the finger row's width, at most 1. The plan does not know where the finger row lies inside the cell, so this bound holds wherever it lies, and a cell under a strap counts on both sides.
If no n meets both limits, the plan stops.
The VPWR straps stand at their fixed pitch, so the plan only checks them: it stops if a span of the VPWR rail between two of them would carry more than 1.344 mA (0.48 µm at 2.8 mA/µm) by the same share rule, or if the switch row is narrower than 12.9 µm, the least on which pdngen lays a VGND strap (its offset of 9.7 µm plus the strap's width) for the block's VGND port.
The flow stops as well if a KAPWR strap would lie outside the core or within 1.5 µm of a VPWR or VGND strap that pdngen has laid.

The VGND straps run to the die's edges, where pdngen makes them ports, and the VPWR straps stay inside the core.
The share rule counts only the current that the switches put on a span. Current that crosses from strap to strap towards logic placed far away flows along every VPWR rail, the switch row's included, and only the grid solve after routing counts it, because the plan does not know where the placer will put the logic.

### Blocks in CI

`make test` routes two blocks.
The first is `gated_block`, whose netlist `block/gated_block.v` is written by `block/netlist.py`.

| Row | Cells |
|---|---|
| switch row (top, R0) | four `header_x1`, two `header_x4`, eight `aobuf_4`, one `mmhead_2m` and one `mmhead_4m`, `fillkapwr_1`, `_2` and `_4`, five more `header_x4` and one `header_x16`, 213.44 µm |
| logic rows (4) | eight chains of 20 `inv_1`, each ending in a `buf_2` that drives its output, one `tiehi` and one `tielo`, one `fill_1`, `fill_2` and `fill_4` from the netlist, eight taps in each row, and fills in every remaining gap |

| Port | Direction | Meaning |
|---|---|---|
| `sleep_in` | input | from the power controller outside the block, buffered by two `aobuf_4`. One drives the SLEEP pins of `header_x16`, two `header_x1`, `mmhead_2m` and `mmhead_4m` (0.217 pF at ss), the other those of the seven `header_x4` and the other two `header_x1` (0.251 pF), both within the 0.378 pF `max_capacitance` of `aobuf_4` at ss |
| `mode0b_in`, `mode1b_in` | input | from the power controller, each buffered by its own `aobuf_4` to MODE0B and MODE1B of `mmhead_2m` |
| `mode0b_4m_in` to `mode3b_4m_in` | input | from the power controller, each buffered by its own `aobuf_4` to MODE0B to MODE3B of `mmhead_4m` (dream, sleep, slumber and nap) |
| `in0` to `in7`, `out0` to `out7` | input, output | ends of the inverter chains |
| `const_hi`, `const_lo` | output | constant 1 from the `tiehi` and 0 from the `tielo`, valid only in the active mode |
| `KAPWR` | power | always-on supply, met4 at the top and bottom edges |
| `VGND` | ground | met4 at the top and bottom edges |

The switched rail VPWR is not a port.
A parent that connects supplies by pin name would otherwise tie it to its own VPWR supply, which bypasses every switch.
The outputs `out0` to `out7` come from the switched domain, so they are valid only in the active mode.
In sleep they fall towards ground, and in dream and snore they are parked at levels between the rails, which draw crowbar current in any receiver.
Release 1 has no isolation cell, so the parent must clamp them.
The headers carry 3.6 mA, as the twelve `header_x4` of the mode study's rated domain do.
Each mmhead cell adds the 0.3 mA of its main switch, so the row is rated 4.2 mA, and the checks of the block hold every rail, strap and via stack at that current.
The mode devices of each mmhead cell are sized to park the rated domain alone, so assert the mode pins of one mmhead cell at a time and hold the other's high.
Two mode devices on at once park the rail higher than either alone, and no bench covers that.

The second is `min_block` (`tests/cases/block/min_block.v`), the least block that holds every row cell: one `header_x1`, one `header_x4` and one `header_x16`, one `aobuf_4` that drives SLEEP, one `mmhead_2m` and one `mmhead_4m` whose mode pins come straight from ports, one of each switch-row fill, and in two logic rows one `inv_1` feeding a `buf_2`, one `tiehi`, one `tielo` and one of each logic-row fill.
The order rule puts `header_x16`, the larger half of its headers, at the right end of its switch row, after the switch-row fills, so the row ends with a cell whose own right-edge n-tap keeps its p-diffusion within LU.3's reach.
After the whole run of `gated_block`, `make test` routes it with `make min-block`, which runs `make block NETLIST=tests/cases/block/min_block.v TOP=min_block` and `signoff run signoff/ogee.toml --only routed -D block=min_block`.

### Checks of the block

| Check | What it holds |
|---|---|
| `ogee.checks.block_netlist` | every input of a switch cell (SLEEP and the mode pins) and of an `aobuf_4` is driven by a block port, either straight or through `aobuf_4` cells, with one driver on each net. A net of these driven by a tie cell fails with a message that names the tie cell. The input pins on each net, by their `capacitance` in the committed tt and ss Liberty, must not load its driver past the driver's `max_capacitance` there, with the wire not counted. It notes each row cell that the block does not use |
| `ogee.checks.block_power` | the block's supply ports are KAPWR and VGND alone; every met4 supply strap and supply via lies between the core's left and right edges; along the switch row, the KAPWR met2 line and the VPWR met1 rail carry, between each pair of neighbouring straps and from each row end to its nearest strap, the summed share of every cell that reaches into that span, by the plan's rule (a cell under a strap counts on both sides); each met4 strap and its cut stack carry the line between its neighbours. Then `ogee.checks.vpwr_grid` solves the VPWR grid as resistors: every met1 VPWR followpin, broken at each met4 strap, joined to the straps by their via stacks, with the sheet and cut resistances read from the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`). Each switch feeds its rating into the switch row's rail at its finger row's drain columns, and every logic cell with devices draws its share of the same total by area at its own x on its row's VPWR rail. Every rail segment must stay within 2.8 mA/µm, every via stack within its cuts, and every strap piece within 6.8 mA/µm. A report without logic cells, a missing technology LEF or a resistance it cannot read is an error |

The limits are the kit's at 90 °C, from its technology LEF: 2.8 mA/µm on met1 and met2, 6.8 mA/µm on met4, and 0.29, 0.48 and 0.48 mA for each via, via2 and via3 cut.
In a run of `make block` of `gated_block` with `mmhead_4m` in its switch row, the plan put two KAPWR straps at 57.95 µm and 159.15 µm from the core's left edge, and pdngen laid 11 VPWR straps.
`ogee.checks.block_power` then found the worst KAPWR line span at 2.1 mA of 2.24 mA (from the right strap to the row's right end), the worst KAPWR strap at 3.3 mA against its 3.84 mA of cuts, the worst VPWR rail span at 0.781 mA of 1.344 mA and the worst VPWR strap at 1.568 mA against its 2.9 mA of via cuts.
Its grid solve, of 4.2 mA from 112 switch columns through 33 via stacks, put the worst switch-row rail segment at 0.969 mA, the worst logic-rail segment at 0.749 mA and the worst via stack at 0.592 mA of its 2.9 mA.
In the run of `make min-block` that followed, `min_block`, whose four logic cells sit close together, had its worst logic-rail segment at 1.252 mA of 1.344 mA.
A block of two logic rows with its logic in the left half overloads the switch row's rail (1.417 mA in the test case `tests/cases/block/grid_far_logic.txt`), so place the logic of a large domain evenly under its switches.
In the same runs, `signoff run signoff/ogee.toml --only routed` counted 609 instances in `gated_block` and 177 in `min_block` (signoff's figure `routed_instances`), against 492 and 111 before `mmhead_4m` joined them, because it widens both blocks' rows and the flow fills their gaps.
The block stage took 12 s for `gated_block` and 5 s for `min_block`, and the detailed router reached 0 violations within its first three iterations in both.

The block's timing is not checked, because the flow reads no Liberty.
Antennas are not checked either, since the cells' LEF gives no gate area for OpenROAD's `check_antennas`, and `signoff` does not judge antennas.
Metal density and the electromigration of the logic rows' rails and of VGND are not checked.

## Checks of the project's own

| Command | What it holds |
|---|---|
| `make check-supply` | in every always-on cell, KAPWR lies on its met2 track and touches no met1 rail, every n-tap is on KAPWR, and `aobuf_4` has no device terminal on VPWR. Only a cell with no diffusion at all (a switch-row fill) may have no n-tap. Each switch-row fill is also placed between two `header_x4` from the built GDS, and the two headers' KAPWR tracks must extract as one met2 net |
| `make check-em` | `python -m ogee.checks.em build/gds` reads the GDS of every cell with a rated current (`header_x1`, `header_x4`, `header_x16`, `mmhead_2m`, `mmhead_4m`) and checks it at that current. A contact column joined by li1 alone to a column on another strip, with no mcon, is the inner node of a folded stack and carries no supply current. Each contact column of p-diffusion takes the current of the gates beside it, split over the gates by W/L, and its mcons (0.36 mA each), its vias to the KAPWR track (0.29 mA each) and its met1 strap's narrowest slice over its cuts (2.8 mA/µm) must carry it. The KAPWR track and the VPWR rail, at their narrowest, and the sums of KAPWR vias, KAPWR mcons and VPWR mcons must each carry the whole current, because it may leave by one end. A layout it cannot read (missing, garbled, no KAPWR track or VPWR rail, a strap on neither net) is an error and exits 2 |
| `make pytest` | the rule table, the generator's input errors, the switch cells' latch-up reach (on hand-built layouts just inside and past it), the supply-track check, the electromigration check on built cells and on copies with a via removed, a strap narrowed or a track notched, the characteriser's readers and guards, the Liberty writer (on hand-built cells whose every pair of figures differs) and reader, the Verilog models, the block's orientation, netlist (ties and the loads on each net's driver too) and electromigration checks, its floorplan (the rows, the switch row's order and the KAPWR straps) and the flow's refusal of a control pin driven from a logic row, the mode bench's leak table, worst-leak picker, domain check and wake-up measures, with its figures at tt against hand calculations and second simulations and equation (7) against its wake-up from sleep (`tests/test_study.py`), and the mode study's fits against synthetic sweeps, its sweep reader, equations (1), (5) and (7) against hand calculations and the size command's range, stacks and refusals (`tests/test_mode_study.py`) |
| `tests/test_compare.py` | the Liberty figures that signoff does not simulate again: the SLEEP capacitance of `header_x1`, `header_x4` and `header_x16` against a hand calculation from the model's oxide and overlap capacitance (ratio 0.6 to 1.2, and 4 and 16 times from drive to drive within 10 %), `header_x4`'s SLEEP edge energy against ∓C·VDD² of the same hand gate capacitance (same ratio, and the sign of each edge), its leakage in both states against a second ngspice deck (10 %), one `inv_1` delay and slew point against a hand-built deck (2 %), and `aobuf_4`'s internal energy on each output edge at 0.0531 ns and 50 fF against a second deck that integrates KAPWR's current (10 %) |

`make compare` holds `aobuf_4` to the kit's `sky130_fd_sc_hd__lpflow_clkbufkapwr_4` in the tt Liberty that `make lib` writes (`build/lib/ogee_tt.lib`), and `make test` runs it after `make signoff`.
It interpolates the arc A to X of both cells at an input slew of 0.0531329 ns, the third point of both grids, and at loads of 5 fF and 50 fF, bilinearly over each table's own index.
Each `cell_rise` and `cell_fall` must be at most the kit's, and each internal energy per output edge at most 1.1 times the kit's.
The energies are compared as ours are written, so the kit's are moved by half of C·VDD² from its split, as its `switching_power_split_model` says.
The tool converts the time, load and voltage units, and it refuses to compare when the thresholds, the supply level or the temperature differ, when a library names no split that it knows, when a file, cell, pin, arc or table is missing, and when a slew or load lies outside a table's index.
Any failure or refusal exits non-zero.
`tests/test_kit_compare.py` runs it on hand-written cases in `tests/cases/kit/`.

The rule table names every kit rule as the kit's periphery rules name it (poly.1a, licon.5c, nwell.2a).
A drawn value under a kit minimum, or a device size outside the kit's models, stops the generator with a message naming the rule, and nothing is written.

## Views

| Folder | Contents |
|---|---|
| `lef/` | one LEF per cell and the site, written from the drawn shapes |
| `cdl/` | one CDL per cell, written from `ogee/circuits.py` |
| `lib/` | `ogee_tt.lib` and `ogee_ss.lib`, written by `ogee.char.run` |
| `verilog/` | one model per cell, written by `ogee.views.verilog` from the tt Liberty |

The committed views must equal the rebuilt ones, which `signoff run` holds.
After a change to a cell, run `make views` and commit the result.
