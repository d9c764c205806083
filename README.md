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

RESULTS_TABLE

## Running

The main job is the closed loop at the typical corner, which prints the lock figures:

    make loop

The tests and the whole sign-off run:

    make check

`make check` runs the unit tests of the measurement code (pytest) and then `signoff run
signoff/errant.toml`. `signoff` is the project's sign-off tool and must be on the PATH, with ngspice 45 and
the ASAP7 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which `.ci/run`
prints.

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit per block, `errant_<block>.sp` |
| `benches/` | command benches that the sign-off tool runs at each corner |
| `model/` | the behavioural loop, the ngspice runner and the measurement code |
| `tests/` | unit tests of the measurement code |
| `doc/` | design review, design failures and the datasheet |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
