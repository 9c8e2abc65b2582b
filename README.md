# laostackpump: 4.5 V boost supply for SKY130

laostackpump is a charge-pump boost supply IP in SKY130 for an industrial
sensor-node chip. It runs from one 1.55 V primary cell (1.45 to 1.65 V,
-40 to 105 C) and regulates its output to one of eight settings from 3.8 to
4.5 V. Four identical three-stage stack-up pump modules, clocked a quarter
period apart at 2 MHz, are gated on and off together by a Schmitt-trigger
comparator that watches a res_xhigh_po divider of the output (pulse
skipping). The circuits are hand-written SPICE on the kit's devices.

```
 clk 8 MHz -> clkgen -> ck0..ck3 (2 MHz, 0/90/180/270 deg) -> pump_module x4 -> out
                ^ run_k = en_k & (pump_on | force)                         |
 force, en0..3 -+                                                          |
 pump_on <- comparator <- tap <- divider (14 MOhm, 8 taps, speed-up cap) <-+
              ^ vref 0.4 V     ^ sel0..2         monen -> mon (out/12), bleed
              bias (beta multiplier) -> comparator tail
```

## 1 Results

@RESULTS@

## 2 Running it

The sign-off tool `signoff` is required; the project builds on it and does
not ship it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the open list, signoff/pending, which the
test command prints. ngspice and the SKY130 kit under `$PDK_ROOT` are
required too.

| Command | What it does |
|---|---|
| `make regulate` | Main job: the regulate bench at tt_1v55_27c, printing its figures |
| `make test` | Every bench at every corner through `signoff run`, then the open items |
| `make bench BENCH=startup CORNER=ss_1v45_m40c` | One bench at one corner |

On a fresh machine, `bash .ci/run` installs what is missing and runs
`make test`.

## 3 Files

| Folder | Contents |
|---|---|
| ip/ | One block a file: bias, clkgen, comparator, divider, lsdrv, phasegen, pump_module, and boost_core that wires them |
| benches/ | ngspice decks of the rows and the block benches |
| signoff/ | boost.limits.toml (locked copy of the specification's rows), boost.toml, pending |
| doc/ | design_review.rst and design_notes.rst |
