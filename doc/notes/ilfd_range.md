# ILFD range bench

The ILFD range bench (benches/ilfd_range.py, command bench `ilfd` of signoff/ilfd.toml) measures the input locking range of ilfd_core on each of its four bank codes, at the smallest swing the VCO keeps at that corner, and prints the narrowest as `range_min_pct`. In that configuration the netlist that signoff gives holds ilfd_core alone, the extracted core or, with `--schematic`, its schematic. The bench joins to it the schematics of bias_cgm, vco_core, cml_buf, ilfd_buf and tspc_div2 from build/xschem, so you need `make netlists` before you run it. The coils stay the pi models of spice/coil_vco.spice and spice/coil_ilfd.spice. It prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| range_min_pct | smallest (high - low) / ((high + low) / 2) x 100 over div_band 0 to 3 | ilfd_range (at least 10% at every corner) |
| range_min_code | the code that sets it | none |
| low_ghz_cN, high_ghz_cN, range_pct_cN | the locked edges of input frequency on div_band N and its range | none |
| drive_swing_v, drive_middle_v | the VCO's smallest settled swing (V peak, the smaller side) and its common mode, the drive of every lock run | none |
| drive_band, drive_vco_ghz | the kept band and the span end that give the drive | none |
| bands_kept | the bands the search can keep for a reference of 240 to 250 MHz | none |
| lock_runs, decks | lock runs of the edge search, and ngspice decks in all | none |
| cpu_vco_s, cpu_free_s, cpu_edges_s, cpu_s, wall_s | CPU of the ngspice runs of each part and of the whole bench, and wall time | none |

## How the bench runs

1. It takes the drive from the VCO as the VCO-and-divider bench does, with that bench's own code (its search and span runs, called, not copied): the bands the search can keep for a reference of 240 to 250 MHz, a settled run at vmid minus and plus 0.25 V on each kept band, and the smallest settled swing over those span ends, with its common mode. The clock path in these runs holds the core from signoff's netlist.
2. It runs the core free on all four codes in one deck: the drive sources held at the common mode alone, the core kicked at 0.1 ns, 10 ns each. Twice the output frequency over the last 4 ns is the code's centre. A code whose output has fewer than 11 edges in that window, or periods that spread by more than 5%, stops the bench.
3. It finds each code's low and high edge on the divider circuit of the VCO-and-divider bench (sources through the VCO tank's loss resistance Q ω L / 2 into inj and injb, the core with its coil, bias from bias_cgm, ilfd_buf as its load and one tspc_div2 stage behind it), at the drive of step 1, with that bench's lock run and judgement: 24 ns at a 2.5 ps largest step, locked when ilfd_buf's output over the last 10 ns drifts less than 300 ppm from half the input and wanders less than 0.03 cycles. An output whose periods fall outside 0.6 to 1.6 times the locked period is read as free, as that bench reads it.
4. Each edge is sought as an offset from the code's centre. The search tries a guess, walks out (or in) by a step until one run locks and the next does not, doubling the step from its third walk on, and bisects until the locked and the free offset lie within 0.125% of the centre. The first code starts at half the row's bound (5%, read from the limits file) by 1%; every later code starts where the line through the two nearest codes already found puts its edge, by 0.25%. A code that does not lock at its centre, or still locks 30% out, stops the bench.
5. It prints the locked offsets as the edges, so each range is short of the true one by less than 0.25 points, on the safe side.

A failed simulation, a missing or unreadable waveform, a free run with no steady output and a code with no lock stop the bench with a non-zero exit, before anything is printed. The block fit calls the same free runs and search for the loop model's divider edges, at the smallest tuned swing and to 0.25% (Block fit, Divider edges). The bench reads no device voltages; stress is the VCO-and-divider bench's row.

## Results

The figures of this section and of Cost come from the schematic. The extracted core's are in On the extracted core.

`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/ilfd.toml ilfd --corner slow --schematic --samples 0 --out build/runs/ilfd_slow` on commit 38f65cc, on the schematic of ilfd_core as that commit holds it, with its eleven estimated wire loads, before the extracted core stood in, at slow only. The other two corners were not run. A run of the same command just before that commit, from the same code but for its comments, printed every figure the same.

| Code | Centre (twice the free run) | Low edge | High edge | Range | Lock runs |
|---|---|---|---|---|---|
| div_band 0 | 8.0568 GHz | 7.5432 GHz | 8.5503 GHz | 12.52% | 12 |
| div_band 1 | 7.7758 GHz | 7.2995 GHz | 8.2326 GHz | 12.02% | 6 |
| div_band 2 | 7.4685 GHz | 7.0297 GHz | 7.8793 GHz | 11.40% | 6 |
| div_band 3 | 7.2401 GHz | 6.8328 GHz | 7.6202 GHz | 10.90% | 6 |

| Figure | slow | Row |
|---|---|---|
| range_min_pct | 10.90% (div_band 3) | ilfd_range: at least 10%, met |
| drive | 0.230 V peak about 1.012 V, band 11 at vctrl 0.32 V (7.614 GHz) | |
| bands kept | 11 to 15 | |
| lock runs, decks | 30, 38 | |

The drive and the edges of div_band 0 and 1 agree with the ILFD sweep at the settled drive (ILFD core and buffer, Results, At the settled drive: 7.544 to 8.552 GHz and 12.5% on div_band 0, 11.9% on div_band 1). The search keeps bands 11 to 15 at slow, which the map sends to div_band 0 and 1, so the narrowest code, div_band 3, serves no band that the loop keeps at this corner; the row still asks for it.

## On the extracted core

`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/ilfd.toml ilfd --corner slow --samples 0`, and the same at fast, on commit 4bb9d12, on Magic's extraction of the drawn core with its parallel fingers merged (ILFD core layout, Checks). typ was not run by hand; the CI run in the README has every corner.

| Code | slow: low to high edge | slow: range | fast: low to high edge | fast: range |
|---|---|---|---|---|
| div_band 0 | 7.4896 to 8.4483 GHz | 12.03% | 7.1572 to 9.4421 GHz | 27.53% |
| div_band 1 | 7.2692 to 8.1477 GHz | 11.40% | 7.0011 to 9.1521 GHz | 26.63% |
| div_band 2 | 7.0308 to 7.8410 GHz | 10.90% | 6.8197 to 8.8469 GHz | 25.88% |
| div_band 3 | 6.8490 to 7.6100 GHz | 10.53% | 6.6889 to 8.6206 GHz | 25.24% |

| Figure | slow, extracted | fast, extracted | Row |
|---|---|---|---|
| range_min_pct | 10.53% (div_band 3) | 25.24% (div_band 3) | ilfd_range: at least 10%, met |
| drive | 0.2297 V peak about 1.012 V, band 11 (7.613 GHz) | 0.2958 V peak, band 5 (7.648 GHz) | |
| lock runs | 30 | 44 | |
| CPU of the whole bench | 442 s | 689 s, beside three whole-loop runs | |

Both ran on this machine, which runs the 24 ns release run of the whole loop at typ in 132 to 179 s alone. At fast the drive is 29% larger, and every code locks over more than twice the range it has at slow; the share of each cause has not been separated.

The extracted ranges sit lower and narrower than the schematic's. Each code's range is 0.37 to 0.62 points smaller, so the narrowest, div_band 3, is 0.53 points over the row against 0.90. The high edges fall most, by 102 MHz on div_band 0 down to 10 MHz on div_band 3. The low edges of div_band 0 and 1 fall by 54 and 30 MHz, while those of div_band 2 and 3 rise by 1 and 16 MHz, so div_band 3 narrows about the same middle. The drive is the same to within 1 mV.

In the whole `.ci/run` on a clean clone of commit 8dec35b, signoff/ilfd.toml gave range_min_pct 18.18, 10.53 and 25.24% at typ, slow and fast, each on div_band 3, and SIGNOFF PASS with drc, lvs, pex and the cut_via fault; the bench took 590, 469 and 643 s of CPU on this 8-core machine, whose one thread runs the 24 ns release run of the whole loop at typ in 132 to 179 s alone (53 s on the budget's machine). Its `minutes` is 10: 643 s divided by 3.4 and tripled, rounded up.

## Cost

CPU of the ngspice runs on this machine, which runs some 3 to 3.4 times slower a thread than the machine of the configuration's minutes, from the run above:

| Part | slow |
|---|---|
| VCO search and span runs (2 probe decks, 5 bands) | 84 s |
| free runs (one deck, four codes) | 20 s |
| lock runs (30, 24 ns each) | 326 s |
| whole bench (cpu_s) | 430 s, 7.2 min (439 s in the run before the commit) |
| on the reference machine (divided by 3.4) | 126 s, 2.1 min |

A lock run costs about 11 s here, against some 16 s in the VCO-and-divider bench, which saves every device's nets for its stress figure. A later code's edge costs three lock runs when the line from the codes before it guesses within 0.25%, as every one did at slow; the first code's costs six. At fast, where ILFD core and buffer (Results) puts the edges 13 to 15% from the centre at a swing some 2% smaller, the first code's walk from 5% takes twelve runs a side against six, so fast costs more than slow: 689 s here on the extracted core (44 lock runs), beside three whole-loop runs. Divided by this machine's 3 to 3.4 and tripled, that is 10 to 12 minutes; the configuration gives the bench 15.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first run stopped: the core's netlist held no ilfd_core | signoff names the core's netlist cells.spice in the run folder, and the bench wrote its joined library over it, opening the file before reading the core | The joined library is written to ilfd_range_cells.spice, after the core is read, and the bench refuses a core netlist of that name |
| ngspice stopped on the first probe: unknown subcircuit bias_cgm | xschem writes each cell as a top level with its subcircuit head and end commented out (`**.subckt`, `**.ends`) | The bench opens the head and end of each block and drops its `.end` |
