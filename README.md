# ERRANT

ERRANT is an integer-N charge-pump PLL IP that clocks the serializer of a radiation-tolerant detector
readout chip. It multiplies a 250 MHz reference by N = 10 to 19, for 2.5 to 4.75 GHz, on the ASAP7
predictive FinFET PDK at 0.7 V ±5% and -40 to 125 °C. It is a pre-layout design: every analog block is a
hand-written ngspice subcircuit of ASAP7 devices.

Its phase-frequency detector is triple-modular redundant. The UP and DN flip-flops are triplicated, each
copy is reset through its own voter, and UP and DN are majority votes, so a single upset can neither reset
the detector wrongly nor slip a cycle.

```
 REF ──► PFD (TMR) ──UP/DN──► CP ──► VCTRL ──► VCO ring ──► BUF ──► CLKOUT (8 fF)
          ▲                   ▲       │ R1-C1, C2     │band    └──► BUF ──► DIV /N ──► FB
          └─────── FB ────────┼───────┼───────────────┼──────────────────────────────┘
 logic (REF domain) ── ICODE ─┘  CALSW ◄── BIAS       │
   counts FB ──────── BAND ───────────────────────────┘
```

## Results

Every figure below is from the schematic (hand-written netlists of ASAP7 devices, with the estimated wire
load on every local net) or from the behavioural model, as its run says; nothing is extracted. The sign-off is
at the doubled wire load of 0.3 fF, which stands in for layout, and unless a row names another run, the
figures are from the `.ci/run` of commit cd36dbe on a clean clone with an empty HOME on an 8-core machine with
nothing else running. The limits are the specification's, except the rows marked "project", which
`signoff/errant.project.toml` adds, and "plan", which are the architecture's budgets. `doc/wire_load.rst` gives
every row at 0.15 fF (`make wire-single` of commit e2e4856) and at 0.3 fF, with the margins and the moves.

That `.ci/run` ended SIGNOFF OPEN with every failure on the pending list, exit 0, 509 tests passed, and the
logic, pump and duty faults each caught at every corner they rerun. It took 29.9 minutes of wall time
(`make check`, 1795.8 s, 4 s inside the 30-minute limit) and 165.2 CPU minutes printed by the benches: loop 82.2, model 26.8 with the pump
fault's reruns, duty 16.0 with the driver fault's reruns, ring 15.9, ring start 10.4, pump 5.6, ring margin
4.5, divider 2.5, forcing 0.8 and logic 0.3. The ring, ring margin, ring start and duty figures are the same
as in the `.ci/run` of commit 89ec4c1.

The clean-clone `.ci/run` of commit b0e13eb from an empty HOME, with nothing else running on an 8-core
machine, ended SIGNOFF OPEN with exit 0, 540 tests passed and the three faults caught. It took 1779.7 s for
`make check` and 168.7 CPU minutes printed: loop 89.5, model 29.2 with the pump fault's reruns, duty 19.4
with the driver fault's, ring 10.2, ring start 6.4, pump 5.3, ring margin 4.8, divider 2.7, forcing 0.9 and
logic 0.4. That is within 30 minutes and 180 CPU minutes but over the 20 minutes and 130 CPU minutes that
leave room for the detector bench and the flow, and `signoff/pending` lists it as `cpu/ci_total`, with the
loop, duty, model and pump benches over their lines. The loop figures below are from that run. The other
tables keep the figures of the run of commit cd36dbe; at tt the divider's highest input, the ring's band margin and
pushing, the duty's extremes, the pump's static offset and the model's lock time and bandwidth margins were
read against that run's logs and agree to the digits shown, and the rest was not compared. The ring bench's lock runs now hold the bias generator at its own operating point, which moved
pushing at tt, -40 °C and 0.735 V from 0.528 to 0.534 MHz/mV in the runs of that change. An earlier
clean-clone `.ci/run` of commit fb91933, with the benches as they were, took 3888 s and 350.6 CPU minutes on
the machine of that session.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Band margin, worst N (%) | 38.54 | 23.33 | 44.47 | ≥ 10 | ring bench |
| Band margin over -40 and 125 °C, 0.665 and 0.735 V, each point calibrated there (%) | 33.39 | 23.33 | 29.68 | ≥ 10 | ring bench, 4 combinations a corner |
| Supply pushing at the corner / worst of the box (MHz/mV) | 0.54 / 1.18 | 1.35 / 4.02 | 0.46 / 0.89 | ≤ 3 at the corner (project) | ring bench; 4.02 at ss, -40 °C, 0.665 V |
| Kvco at the lock points (GHz/V) | 3.33 to 6.17 | 2.37 to 4.30 | 4.20 to 7.89 | 1.5 to 5 (plan) | ring bench; 8.48 at ff, -40 °C, 0.665 V |
| Ring power at N = 19 (mW) | 3.20 | 2.63 | 4.40 | | ring bench |
| Replica-bias pole (MHz) | 1460 | 644 | 4081 | ≥ 200 (plan) | ring bench, replica stepped with the stages held; overshoot 0.3, 0.9 and 0% |
| Ring loop gain at the -45° point, smallest over the box | 9.41 | 12.56 | 6.72 | ≥ 4 (project) | ring margin bench, 16 bands, VCTRL 0 V and the window's top, VBP at its seed extremes, 16 supply, temperature and passive points a corner |
| Ring common-mode loop gain, largest over the box | 0.134 | 0.376 | 0.127 | ≤ 0.5 (project) | ring margin bench |
| Replica loop gain, smallest over the box (dB) | 51.53 | 47.35 | 54.08 | ≥ 30 (project) | ring margin bench |
| Replica loop phase margin, smallest over the box (°) | 66.4 | 62.3 | 71.9 | ≥ 60 (project) | ring margin bench, a copy of the tail gates on the amplifier side of the break |
| Replica miss of VBP, largest over the box (mV) | 0.81 | 1.38 | 0.68 | ≤ 5 (project) | ring margin bench |
| VBP sigma over 30 seeds, largest over the box (mV) | 8.76 | 8.66 | 8.73 | ≤ 10 (project) | ring margin bench |
| VDD - VBP over the box (V) | 0.313 to 0.402 | 0.350 to 0.432 | 0.282 to 0.377 | about 0.33 to 0.40 (plan) | ring margin bench, no mismatch |
| Ring start, stopped seeds of 30 | 0 | 0 | 0 | 0 | ring start bench, 120 starts a corner |
| Forcing error at a count window's start (mV) | 0.070 | 0.75 | 0.0007 | ≤ 2 (project) | forcing bench |
| Divider's highest input over the fastest band | 1.83 | 1.74 | 1.75 | ≥ 1.2 (project) | divider bench |
| Pump UP / DN current sigma, 30 seeds (%) | 6.68 / 6.67 | 6.17 / 6.16 | 7.48 / 7.46 | | pump bench, ICODE 16 |
| Pump UP against DN sigma (%) | 0.16 | 0.26 | 0.14 | ≤ 3 (project) | pump bench |
| Static offset, no mismatch (ps) | +1.56 | +1.99 | +0.32 | ±12.5 (project) | pump bench, detector and pump |
| Static offset at the extreme seeds (ps) | -2.56 | +7.64 | +3.52 | ±12.5 (project) | pump bench |
| Detector reset width (ps) | 115.1 | 139.7 | 96.8 | | pump bench |
| Pump move from a 10 fC hit on the worst output voter node (ps) | +5.63 | +6.24 | -5.70 | ±10 (project) | pump bench, hit 1 ps after the node falls, summed over its cycle and the next |
| Filter leakage with forcing off, worst over the window (nA) | 0.39 | 1.00 | 0.75 | ≤ 5 (project) | forcing bench |
| Lock error at the worst seed (ps) | 6.24 | 7.73 | 2.94 | ≤ 25 | loop bench's settling run (Closed loop) |
| Transistor cycles, spur (dBc), power (mW) | 1, -43.77, 3.571 | 1, -45.66, 2.806 | 1, -49.17, 4.803 | 1, ≤ -32, ≤ 20 at tt | loop bench's transistor cycles (Closed loop) |
| Worst seed's zero-charge offset, gain runs (ps) | +6.51 (seed 25) | -7.82 (seed 9) | +3.16 (seed 25) | ±12.5 (project) | loop bench's gain runs, at the seed that the short runs rank first |
| Lock time, worst N (µs) | 3.320 | 3.740 | 3.316 | ≤ 4 | model bench, the Verilated logic from reset release; at ss N = 17 after a second trim in band 2 |
| Loop bandwidth, lowest (MHz) | 4.183 | 4.200 | 4.777 | ≥ 4 | model bench, lowest pump seed |
| Loop bandwidth, highest (MHz) | 9.092 | 7.499 | 9.833 | ≤ 10 | model bench, highest pump seed |
| Bandwidth margin left at 4 / 10 MHz over the trim count pairs (%) | 4.57 / 9.08 | 4.99 / 25.01 | 19.42 / 1.67 | 5 (plan) | model bench, the four floor and ceiling pairs of the trim counts, TRIM_K 946 |
| Phase margin, lowest (°) | 60.22 | 61.34 | 56.97 | ≥ 50 | model bench |
| Random jitter, 1 to 100 MHz at 4.75 GHz (ps rms) | 2.77 | 2.93 | 2.50 | ≤ 4 (stretch 3) | model bench, estimate from the ISF and .noise |
| Output duty, lowest / highest of 30 seeds (%) | 47.52 / 51.36 | 47.05 / 51.74 | 47.73 / 51.35 | 45 to 55 | duty bench |
| Output duty without mismatch / sigma (%) | 49.92 / 0.87 | 49.95 / 1.04 | 49.82 / 0.80 | | duty bench |
| Output duty with 17 mV on one buffer input (%) | 50.24 | 50.29 | 50.12 | | duty bench |
| Seeds that no band brings to 4.75 GHz | 0 | 0 | 0 | 0 (project) | duty bench |
| Logic bench failures, cases | 0 of 49 | | | 0 | logic bench (Icarus) |
| Unknown outputs after reset | 0 | | | 0 | logic bench (Icarus) |

Under the planted driver fault (the driver PMOS at a third of its fins) the duty bench read a systematic duty
of 40.70, 34.41 and 43.68% and a lowest seed of 38.44, 31.58 and 41.70% at tt, ss and ff (the fault's reruns in
the same `.ci/run`).

`make duty-200` of commit a24d7b5 (200 seeds at each corner, doubled wire load) stopped no ring. It read a duty
of 47.52 to 51.64% at tt (sigma 0.76%), 47.05 to 52.16% at ss (sigma 0.90%) and 47.73 to 51.43% at ff (sigma
0.71%), with seed 6 the lowest at every corner and seeds 79, 79 and 81 the highest, and no seed off the
4.75 GHz target.

The noise figure is an estimate from simulated sensitivities and device noise, not the jitter of a
noiseless run. The model cards have no noise section, so BSIM-CMG default flicker noise applies.
`doc/phase_noise.png` shows it by source at tt.

## Plots

`make plots` draws `doc/tuning_curves.png` (the bands that hold an N over the VCTRL window, tt) and
`doc/lock_transient.png` (the settling run against the model at tt, seed 25, up to its settled count) with
`sim/plots.py` from the tt ring and loop benches of a sign-off run, and `python3 model/noise.py --plot` draws
`doc/phase_noise.png` (phase noise by source at tt) from the noise budget of the tt model bench. The three
committed plots are from the `.ci/run` of commit cd36dbe.

## Closed loop

The loop bench starts the loop at N = 19 from a preset band, pump code and control voltage, at the worst of
30 mismatch seeds, and uses the specification's two-run method. Every run below is part of the bench in CI:

| Run | What is in transistors | What it shows |
|---|---|---|
| ring fit | the ring with both buffers, the divider's input and the real bias | the band that holds 4.75 GHz, its table, Kvco and the preset VCTRL |
| seed ranking | bias and pump, then detector and pump at each seed | the pump currents and one aligned REF and FB edge at 30 fixed seeds, whose net charge over the pump current ranks the seeds |
| gain runs | detector, pump and bias at the leading seed (two where the first leaves the choice open) | the charge a cycle with FB 100 ps late and early, so the pump gain and the zero-charge offset |
| free runs | everything, `errant_top`, detector held in reset | the ring's frequency and own slope at the seed, up to three runs a band, until a run's preset lies at the VCTRL where the ring runs at 4.75 GHz |
| transistor cycles | everything, `errant_top` | twelve reference cycles from that preset, the last ten judged (the first two carry the uic start's device charge): every count, every cycle's charge against the gain runs' gain within a factor of two, the loop's own zero-charge offset, spur from VCTRL and from the ring's edge phase, power |
| settling run | detector, pump, the bias generator without its ring load path, forcing switches, filter and the kit drivers; ring and divider as a phase integrator fitted at that corner, FB high for one ring cycle as the divider holds it | the offsets after a 400 ps reference step, stopped once settled: past the model's settling time, the last 32 offsets drifting under 0.05 ps a cycle, and their mean within 1 ps of the 32 before; lock error over those last 32 |
| model | the model proper, pump at the gain runs' gain, from its own lock with the same codes and step, beside the settling run | overshoot and settling time against the settling run |

The settling run and the free runs with the transistor cycles run side by side. The settling run writes its
waveform as it goes and is stopped once it has settled, so its length follows the corner (150, 180 and 125
cycles). Its first setting paces only a narrow window around each REF and FB edge and leaves the switching to the
devices' own truncation error, and it ran through at that setting at tt, ss and ff. Its bias generator is a
copy that the bench writes without the ring load path, which keeps every mismatch draw in place, so the gain
runs read the same charges as with the whole generator.

Figures at the worst seed, from the clean-clone `.ci/run` of commit b0e13eb, at the doubled wire load. All are from the
schematic (transistor runs, and the settling run's ring and divider a phase integrator fitted to the
schematic at that corner), except the model's, which hold the behavioural model against the settling run:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst seed, short-run / gain-run offset (ps) | 25, +6.80 / +6.51 | 9, -6.97 / -7.82 | 25, +2.82 / +3.11 | ±12.5 (project) |
| Transistor cycles: every count 19 and every judged charge within a factor of two | 1 | 1 | 1 | 1 |
| Free runs; the seed's ring from its fit (%) | 3; +8.13 | 2; -3.93 | 3; +8.68 | |
| Offset over the ten judged cycles, first and last (ps) | 44.95, 2.05 | 13.62, -16.23 | 50.30, 5.55 | |
| Loop's own zero-charge offset in the transistor cycles (ps) | +11.28 | -11.96 | +5.37 | |
| Reference spur, worse of VCTRL and edge phase (dBc) | -43.46 | -45.20 | -49.38 | ≤ -32 (stretch -35) |
| Power (mW) | 3.571 | 2.806 | 4.803 | ≤ 20 at tt |
| Lock error, largest of the last 32 cycles (ps) | 5.975 | 7.074 | 2.820 | ≤ 25 |
| Static offset, mean of the last 32 cycles (ps) | +5.73 | -6.87 | +2.71 | |
| Settled after (cycles), earliest allowed | 150, 57 | 180, 73 | 125, 44 | |
| Overshoot after the 400 ps step, settling run / model (%) | 17.50 / 16.11 | 16.59 / 16.21 | 16.98 / 17.14 | |
| Settling time into 20 ps, settling run / model (ns) | 202 / 210 | 258 / 274 | 142 / 158 | |
| Model against settling run, overshoot / settling time (%) | 7.90 / 3.96 | 2.27 / 6.20 | 0.95 / 11.27 | ≤ 20 |

`make full-loop` runs the specification's closed loop itself: the whole loop on transistors at the loop
bench's worst seed, from the free-run preset with the 400 ps step, until it has settled by the same criterion.
It was run at every corner on commit 3309297 (`ERRANT_WHOLE_LOOP=1 signoff sim`, the target's command), whose
circuits are those of the `.ci/run` above, and it reads against the settling run at the same seed:

| Figure, whole loop / settling run | tt, seed 25 | ss, seed 9 | ff, seed 25 |
|---|---|---|---|
| Settled after (cycles) | 143 / 150 | 184 / 180 | 121 / 125 |
| Static offset, mean of the last 32 cycles (ps) | +4.22 / +5.73 | -14.29 / -6.87 | +0.29 / +2.71 |
| Lock error, largest of the last 32 cycles (ps) | 4.724 / 5.975 | 14.596 / 7.074 | 0.750 / 2.820 |
| Edge spur (dBc) | -41.64 | -45.11 | -54.64 |
| Power (mW) | 3.567 / 3.571 | 2.804 / 2.806 | 4.799 / 4.803 |
| CPU (s) | 5072 | 5765 | 5590 |

The settling run stands within 2 ps of the whole loop at tt only. FB used to come straight from the divider's
first cell and rose in 20.3 ps at ss, where the whole loop of commit dfbb48b settled at -17.71 ps. Two LVT
stages now drive FB, which rises in about 6 ps, and the settling run's FB is high for one ring cycle as the
divider holds it. About 7 ps at ss (125 °C, 0.665 V) still separates the two, and short runs outside CI
place it in the operating point. Seed 9's transistor ring runs 3.93% from the fitted table, so the whole loop
locks at VCTRL 0.2072 V against the settling run's 0.2422 V, and gain runs with VCTRL held at 0.2072 V put the
zero-charge offset at -15.04 ps against -7.82 ps, within 0.8 ps of the whole loop, while the ring itself on
VCTRL moves it by 0.01 ps. The settling run's table must carry the seed's own ring before the lock rows at ss
read what the transistor loop does, which is not built yet; `signoff/pending` lists it as
`design/whole_loop_offset_ss`.

The whole loop's static offset at tt had read -11 ps in a 220-cycle run on the detector before its voted
drivers. Its causes were looked for in short runs at the nominal draw: the loop's own charge balance at tt
puts the zero-charge offset at -2.5 to -3.2 ps, the divider's FB edge against a bench driver moves it by
about +0.6 ps, ripple on VCTRL by under 0.03 ps, and the filter's leakage by -0.3 ps. At ss the leakage was
61 nA through the force switches, about -9.4 ps, and the force switches now leak at most 1 nA there. The
transistor cycles at ss still read the loop's zero-charge offset 4.1 ps below the gain runs' with the FB
buffer (-11.96 against -7.82 ps, 7.6 ps before it), because the transistor loop sits at another VCTRL, as
above.

The 10 mV VDD step at N = 19 (DR-9) runs under `make supply-step`. On commit c8be45a the model's peak phase
error was 7.75, 48.19 and 3.30 ps at tt, ss and ff, and the settling run's was 18.58 ps at tt and 65.31 ps at
ss. With the settling deck that stops once settled, on the detector before its voted drivers, it read 36.22 ps at
tt (not run at ss or ff, nor on the present detector). The settling run
reads more than the model because its pump and bias see the step too.

## Behavioural model

`model/` holds the model that the model bench fits at each corner from block simulations made in the same
bench: a Verilog-A ring (`model/errant_ring.va`, a phase integrator compiled by OpenVAF) with a frequency
table for every band, the measured supply pushing and the replica pole; XSPICE detector and divider with
their own gate delays and the detector's measured reset width; the pump's measured code table with the
lowest and highest of its 30 seeds; the filter netlist; and `errant_ctrl` Verilated through d_cosim
(`model/errant_logic.v`). The bench runs every N from 10 to 19 from reset release through the band search and
the gain trim to the lock flag, evaluates the loop equations (`model/equations.py`, with the T/2 sampling
delay and the replica pole) for every N and every band that holds it with the code the logic chose, and runs
the noise budget (`model/noise.py`). Under `make lock-losses` it also holds the loop at N = 19 for 20 µs
past the lock flag and counts the falls of LOCK (DR-5). The ring fit, the block fits and the logic build run
side by side, and so do the cold starts and the noise budget, in three processes.

## Logic

The calibration and lock logic is in `rtl/` and described in `doc/logic.rst` (ports, registers, the
calibration sequence and its timing). The logic bench (`benches/logic.py`) runs an Icarus self-checking bench
closed around a cycle model of the ring and divider, on the tt, ss and ff ring tables in `tests/cases/` (from the
ring bench of commit bd878f7), and
an Icarus reset test. A planted count-window fault (`tests/faults/logic_count_window_rising.patch`) must
make the bench fail.

## Crossings

`make crossings` runs the forcing, divider, ring, ring start, pump and duty benches once at the slow-cold
crossing (ss, -40 °C, 0.665 V), the fast-hot crossing at low supply (ff, 125 °C, 0.665 V) and with the passives
against the transistors (ss with 0.85 and ff with 1.15). It was run once on commit ca1c6f1, and its ring and
duty benches at the fast-passive crossing again on commit a24d7b5, after the ring search learned to widen its
bounds for band 0's slowest point there (a span of 1.87 over the window at -40 °C):

| Crossing | Ring band margin, worst (%) | Pushing, worst (MHz/mV) | Kvco, highest (GHz/V) | Ring start, stopped seeds | Forcing error (mV), path (Ω) | Divider over fastest band | Static offset, nominal / worst seed (ps) | Duty, lowest / highest (%) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 0.665 V | 28.90 | 4.02 | 7.01 | 0 | 0.73, 377 | 1.94 | no figure: the pump bench's net charge had not settled | 47.16 / 51.70 |
| ff, 125 °C, 0.665 V | 38.27 | 0.22 | 5.66 | 0 | 0.0004, 232 | 1.46 | +1.07 / +5.24 | 47.21 / 51.58 |
| ss, passives 0.85 | 30.90 | 10.00 (-40 °C, 0.665 V) | 5.70 | 0 | 0.014, 296 | 1.25 | +2.13 / +6.53 | 47.17 / 51.81 |
| ff, passives 1.15 | 33.39 | 0.66 | 11.02 (-40 °C, 0.665 V) | 0 | 0.043, 254 | 1.94 | -0.82 / -3.49 | 47.48 / 51.34 |

The ring's figures are over the supply and temperature box at the passives crossings. The ring oscillates in
every band at the slow-passive crossing, where the ring before the present core stopped in band 5 at VCTRL =
0.15 V. What fails at the crossings (pushing and Kvco when cold, the pump at slow-cold) is listed in
`signoff/pending`.

## Blocks

Each block is one subcircuit in `blocks/`. Leaf blocks hold ASAP7 devices, and resistors and capacitors only
where the plan puts them (the filter, the bias resistors, the ring's band bank and the buffer's coupling).
Every local net carries the `cwire` estimate, and every device draws its own threshold offset when a bench
sets `mismatch=1`.

| Block | Ports | Devices | Design |
|---|---|---|---|
| `errant_pfd` | REF FB RSTB UP2..0 UPB2..0 DN2..0 DNB2..0 VDD VSS | 396 | one flip-flop, one voter and one ratioed delay line as subcircuits; three copies of the UP and DN flip-flops, each reset through its own voter and delay, three output voters each for UP and DN, and six output drivers, each driving a third of the pump's switches, whose first stage votes the three voter outputs again so that a hit on one voter output is outvoted |
| `errant_cp` | UP2..0 UPB2..0 DN2..0 DNB2..0 ICODE5..0 IREF EN VCTRL VDD VSS | 242 | current steering, 2.5 µA a code unit, eight-high sink stacks, sources slaved to the sinks by an amplifier that holds the dummy node at VCTRL (eight-high input stacks, an output that integrates on 6 pF), a select gate on each bit's VCTRL side so an unused bit's switches stay at the dummy node, degenerated PMOS mirror |
| `errant_filter` | VCTRL VZ VDD | R1, C1, C2 | 4 kΩ, 25 pF and 1 pF, both capacitors to VDD |
| `errant_calswitch` | VCTRL VZ VMID VCALLO VCALHI VSEL1 VSEL0 FORCE VDD VSS | 30, 2 resistors | 192-fin tap mux, and on VCTRL and VZ two RVT transmission gates in series whose middle node a small gate holds at 0.4 VDD from a divider while FORCE is low, so the filter-side gate leaks almost nothing; at most 386 Ω from the ladder at mid-rail |
| `errant_bias` | EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS | 140 | IREF = 0.3 VDD / R from twin eight-high PMOS stacks under one gate drive, one into R and one to the pump; VBP from a diode copy of the ring's fixed load on a Vgs/R current, every device of that path split into parallel lines so their offsets average, filtered by 100 kΩ and 20 pF to VDD with a bypass while EN is low (EN must be low through reset); a 600 Ω ladder on only while FORCE is high |
| `errant_delay_cell` | INP INN OUTP OUTN VBN VBP VCTRL BAND3..0 VDD VSS | 17 | 192-fin SLVT pair on a 160-fin RVT tail held in saturation, a VBP load pair beside a 16-fin VCTRL pair, a 50 fF fixed capacitor and 13 fF binary band capacitors behind wide switches |
| `errant_replica_bias` | VCTRL EN VBN VBP VDD VSS | 29 | half-size replica and a two-stage amplifier setting VBN (NMOS pair three high into a PMOS mirror, a PMOS common-source stage onto VBN, Miller capacitor with a zero resistor, a tail current from a resistor of its own and a tail boost from the EN edge) |
| `errant_vco` | VCTRL BAND3..0 EN VBP OUTP OUTN VDD VSS | parent | four delay cells and the replica |
| `errant_buffer` | INP INN OUT VDD VSS | 14 | AC-coupled self-biased inverters merged by a weak cross pair |
| `errant_div23`, `errant_divext` | CKIN MODIN P CKOUT MODOUT VDD VSS; MODIN EXTEND MODOUT VDD VSS | 30, 6 | TSPC 2/3 cell, all RVT, and the range-extension gate |
| `errant_divider` | CKIN N4..0 FB VDD VSS | parent | four 2/3 cells, N = 8 to 31 |
| `errant_top` | REF N4..0 BAND3..0 ICODE5..0 FORCE VSEL1 VSEL0 RSTB EN CLKOUT FB VDD VSS | parent | the analog loop |

The ring's VBP comes from the bias generator, so `errant_vco` has a VBP port. The forcing voltages reach
`errant_calswitch` as three taps, and VSEL selects one inside it. Benches drive REF and every logic input
through a kit inverter (`INVx2_ASAP7_75t_R`) from a source with 20 ps edges.

## Running

The tests and the whole sign-off run:

    make check

`make check` runs the unit tests of the measurement code (pytest) and then `signoff run` on every
configuration in `signoff/`. There is one, `signoff/errant.toml`, the sign-off at the doubled wire load of 0.3 fF
of the locked limits file `signoff/errant.limits.toml`, with the benches, cells, project rows and planted faults
of `signoff/errant.project.toml`. It runs every bench at tt, ss and ff, the ring over the supply and temperature
box and the ring margin bench over that box and both passive spreads. `.ci/run` installs what it needs, prints `signoff/pending`, runs `make check` and prints its wall and CPU
time and the CPU time that each bench printed, against the budget of 180 CPU minutes; a bench run that
printed no CPU time fails that sum. `signoff` is the project's sign-off tool and must be on the
PATH, with ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys and the ASAP7 PDK under `$PDK_ROOT`. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list, `signoff/pending`.

Other targets run outside CI:

| Target | Runs |
|---|---|
| `make bench BENCH=ring CORNER=ss` | one bench at one corner |
| `make pump-mismatch CORNER=tt` | the pump bench: 30 seeds and the static offset |
| `make supply-step CORNER=tt` | a 10 mV VDD step at N = 19 in the model and on the settling run |
| `make loop CORNER=tt` | the loop bench as CI runs it: ring fit, seed ranking, gain runs, the settling run and the transistor cycles |
| `make full-loop CORNER=tt` | the whole loop on transistors at the loop bench's worst seed, from the free-run preset with the 400 ps step, until it has settled past the model's settling time, at most 250 reference cycles |
| `make seed-check CORNER=tt` | the seed ranking against gain runs at all 30 seeds |
| `make duty-200` | the duty bench over 200 seeds at tt, ss and ff |
| `make lock-losses CORNER=tt` | the model bench with the loop held 20 µs past lock, counting the falls of LOCK |
| `make crossings` | the forcing, divider, ring, ring start, pump and duty benches at the crossings |
| `make wire-single` | every bench at every corner at the single wire load of 0.15 fF, collected into `doc/wire_load/figures_0p15.csv` for the wire-load report |
| `make plots` | the tuning-curve and lock-transient plots from the tt ring and loop benches of the last `make check` |

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit per block, `errant_<block>.sp` |
| `benches/` | the bench decks, their drivers and the scripts that signoff runs |
| `model/` | the behavioural model, its loop equations and the noise budget |
| `rtl/` | the calibration and lock logic |
| `sim/` | the ngspice runner, the ring and loop analysis and the measurement code |
| `tests/` | unit tests, the logic benches, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | logic manual, design review, design failures, wire-load report (`doc/wire_load.rst`) and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
