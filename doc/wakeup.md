# Wakeup time and energy

A gated cluster wakes when SLEEP falls and the header switch charges the virtual rail from its sleep voltage to r1. We measure that wakeup in a transistor-level transient of the whole cluster and compare it with the paper's closed form, which needs only Rlin, the cluster's input capacitance CL and r1.

## The transient

`decks/wakeup.sp` is the cluster deck of [switches.md](switches.md) without the clamp. Every node starts at 0 V (`uic`), so Vsleep is 0. The switch is held off with SLEEP at Vdd, and SLEEP falls to 0 V from 1 ns over 20 ps. The true supply `vdd` is the only source that feeds the cluster, so its current is the current drawn for wakeup.

| setting | value |
|---|---|
| step limit | tau/50, with tau = Rlin CL of the model |
| stop | once the rail passes 0.995 of the direct r1 (`stop when`), or at 1.02 ns + 10 Twu of the model |
| options | the run's option string, with `.option klu` |

From the waveforms we take:

| figure | definition |
|---|---|
| Twu | from SLEEP's falling 50% point to the rail's first rise through 0.99 of the direct r1 |
| Ewu | the integral of Vdd times the current drawn from `vdd` over the same interval (trapezoidal, ends interpolated) |
| peak inrush | the largest current drawn from `vdd` after SLEEP starts to fall, with its time |

The direct r1 is the operating point of the switch bench (`opgate bench switches`), which this bench runs again through the cache. A transient that ends without the rail reaching 0.99 r1 is a failed point. It is named and gives no figure.

## The model

| quantity | form |
|---|---|
| tau | Rwu CL, with Rwu = Rlin |
| Twu | Rwu CL ln((r1 - Vsleep)/(0.01 r1)) |
| Ewu | Vdd CL [(Vdd - r1) ln((r1 - Vsleep)/(0.01 r1)) + 0.99 r1 - Vsleep] |

r1 is the modelled root of [switches.md](switches.md), and CL is the sum of our measured input capacitances over every pin of the mapped cluster, tied pins included (1.253 pF for mult8 in the plain view). `opgate bench wakeup` prints the mean of |model - transient| / transient over the switches and vectors of the scope, as `twu_mean_error_pct` and `ewu_mean_error_pct`. Both are stretch rows beside the paper's averages of 21.1% and 17.1% ("A Polynomial Based Approach to Wakeup Time and Energy Estimation in Power-Gated Logic Clusters", section 4, Table VI). A switch and vector whose error is past the paper's average is a miss, named in the bench's output and in the report.

## Checks of the transient

| check | result (pfet_01v8 W = 4 um, a = 0xA5, b = 0x3C) |
|---|---|
| the step limit halved (`WakeupDeck.HalvedStepLimit`) | Twu 7.1167 ns, then 7.1186 ns (0.03%), with 421 and 808 time points |
| batch ngspice on the same deck, measured by `.meas` (`SecondSimulation.WakeupTimeAgainstBatch`) | within 0.5% of the product's Twu |
| a probe to 30 ns with a 10 ps step limit and no stop | Twu 7.119 ns |

## Results of the CI scope

`opgate bench wakeup --scope ci` at tt in the plain view:

| switch | vector | tau ns | Twu model ns | Twu transient ns | Twu error | Ewu model pJ | Ewu transient pJ | Ewu error | peak inrush |
|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8 W=4 | a=0xA5,b=0x3C | 1.137 | 5.235 | 7.117 | -26.4% | 4.018 | 3.721 | +8.0% | 0.998 mA at 1.02 ns |
| pfet_01v8_hvt W=1.5 | a=0xA5,b=0x3C | 3.709 | 17.08 | 19.36 | -11.8% | 4.018 | 3.141 | +27.9% | 0.302 mA at 1.02 ns |

The means are 19.1% for Twu (paper 21.1%) and 18.0% for Ewu (paper 17.1%), so the Ewu row is missed. The model's Twu is short because the switch starts in saturation, where its resistance is well above Rlin. The model's Ewu is high because the transient drew less charge from `vdd` by t99 (2.07 pC and 1.75 pC) than CL times 0.99 r1 (2.23 pC). We have not split that charge further. Input pins whose cell ramps with them see little gate bias, which would make the charge over swing of a pin a poor measure of what the rail delivers, but this has not been measured.

## Results of the release scope

`make release-check` at 6102ab5 ran the 16 switches with the three fixed vectors in the plain view (report `reports/wakeup_tt.md`). The 8 points of pfet_01v8_hvt and pfet_g5v0d10v5 at a = b = 0x00 have no direct r1, because their operating point decks failed ([switches.md](switches.md)), so they have no transient either.

The extracted view's wakeup is not built yet. Its CL is 1.83 times the plain one ([views.md](views.md)), so the laid-out cluster wakes more slowly and draws more energy than these figures.

Over the 40 points with a transient:

| figure | mean | worst | paper's average | misses |
|---|---|---|---|---|
| Twu | 17.1% | 47.6% (pfet_01v8 W = 12 um, a = 0xA5, b = 0x3C) | 21.1% | 10, all at W = 12 um or W = 4 um |
| Ewu | 20.5% | 31.8% (pfet_01v8 W = 0.5 um, a = b = 0x00) | 17.1% | 27 |

Every modelled Twu is shorter than the transient's and every modelled Ewu is larger. The Twu error grows with the width. We take it to be the switch's saturation phase at the start of wakeup, which Rwu = Rlin leaves out and which weighs more when the whole wakeup is short, but we have not measured the phases apart. The misses stand in `signoff/pending` under `weak:wakeup:`, one row each with its error.

| switch | peak inrush (the same within 1% for every vector) |
|---|---|
| pfet_01v8 W = 0.5 / 1.5 / 4 / 12 um | 0.119 / 0.367 / 0.998 / 3.02 mA |
| pfet_01v8_hvt | 0.093 / 0.302 / 0.828 / 2.41 mA |
| pfet_01v8_lvt | 0.140 / 0.449 / 1.23 / 3.69 mA |
| pfet_g5v0d10v5 | 0.056 / 0.160 / 0.398 / 1.27 mA |

Each peak falls at 1.02 ns, the end of SLEEP's edge. A transient took 36 to 80 s with its load (47 s on average), on one worker each.
