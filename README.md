# golane

golane is a 12 Gb/s die-to-die PHY slice on the ASAP7 predictive FinFET kit: one single-ended
data lane and the forwarded clock of a UCIe-style link from a switch core die to a retimer
chiplet over 8 mm of organic package. Each lane carries a 16-bit word at 750 MHz. The receiver
deskews each lane with a delay line that a data-delay linear phase detector trains. The design
is schematic only: hand-written SPICE blocks for ngspice, with ideal resistors and capacitors
and an estimated 0.15 fF on every local net. The logic of both dies is synthesisable
SystemVerilog (`rtl/`), and a real-number model of the 18 lanes and the forwarded clock
(`model/`) takes its parameters from block runs of the transistor blocks.

```
 switch core die (TX)                 package                   retimer die (RX)
 d[7:0] 1.5G -> tx_serializer 8:1 -> tx_driver -> pad ~ 8 mm ~ pad, 50 ohm -+-> sampler even -> deserializer 1:4
 ck 6G ------>  (÷2, ÷4, ck1g5)                                             +-> sampler odd  -> deserializer 1:4
 ck 6G -> tx_final_mux (tied) -> tx_driver -> pad ~ 8 mm ~ pad, 50 ohm -> clock_receiver -> delay_line -> ckd
                                                      ckd -> rx_divider (ck3, ck1g5), receiver_copy -> detector clock
                         data pad -> data_receiver -> phase_detector -> charge_pump -> sign_comparator -> sign
```

## Results

Every figure is from schematic (transistor) simulation in ngspice unless it says otherwise.
The channel is a bench model, and the logic's and the model bench's figures come from the
real-number model with parameters from schematic block runs at the same corner. The flow is not
built yet and is listed in `signoff/pending`. Unless a row says otherwise, the figures come from
the sign-off run of `.ci/run` on a clean clone of commit eae24f8 on 2026-12-22 with an empty
HOME on eight cores; the lane ran there with trapezoidal integration at reltol 5e-4 and a 2 ps
largest step, at the delay and trim codes that the logic found on the model at the same corner.
A transient run has no device noise, so 0 errors in 256 bits shows an open eye, not a low error
rate. The datasheet (`doc/datasheet.rst`) has every figure with the run that made it.

| Figure | Limit | Value | Run |
|---|---|---|---|
| channel loss at 6 GHz, pads excluded | 3.9 to 4.1 dB | 3.996 dB | bench model, `channel` bench at tt, 2026-12-19 |
| channel pulse against the inverse FFT of S21 | at most 3 % | 0.119 % | bench model, `channel` bench at tt, 2026-12-19 |
| TX driver output resistance, tt / ss / ff | 37.5 to 62.5 ohm | 48.9 / 61.2 / 38.8 ohm | `tx_path` bench, 2026-12-20 |
| forwarded clock duty cycle at the far end, tt / ss / ff | 49 to 51 % | 50.09 / 49.81 / 50.37 % | `tx_path` bench, 2026-12-20 |
| delay-line range with the clock held between codes, tt / ss / ff | at least 104 ps at ff | 231.57 / 297.79 / 203.26 ps | `delay_line` bench, sign-off run |
| delay-line largest step and reversals, tt / ss / ff | at most 6 ps, none | 2.945 / 3.847 / 2.561 ps, none | same runs |
| edges more than a step off at code steps on a running clock, and runt pulses, tt / ss / ff | 0 | 0 / 0 / 0 over 1,570 / 1,752 / 1,502 edges | `delay_tracking` bench, sign-off run |
| clock path drift over the supply and temperature box at the lock code, tt / ss / ff | | 59.18 / 67.16 / 51.32 ps | same runs |
| tracking headroom: running-clock range less one UI and twice the drift, tt / ss / ff | at least 0 | 29.78 / 80.27 / 17.33 ps | same runs |
| detector zero crossing from the eye centre at the sampler input, worse sampler, word phases pooled, tt / ss / ff | within 4 ps | +3.15 +- 0.42 / +5.69 +- 0.23 / +4.75 +- 0.36 ps (not met at ss and ff) | `phase_detector` bench, sign-off run |
| uncertainty of the zero and of the eye centre, tt / ss / ff | below 1 ps | 0.39, 0.003 / 0.18, 0.016 / 0.33, 0.017 ps (zero's jackknife before the pattern scaling 1.02 / 0.39 / 0.70 ps) | same runs |
| detector gain, tt / ss / ff | at least 6 mV/ps a word | 10.17 +- 0.73 / 9.72 +- 0.64 / 11.96 +- 1.23 | same runs |
| overlapping UP and DN intervals within a quarter UI of the zero, tt / ss / ff | 0 | 0 / 0 / 0 | same runs |
| charge crossing from pad to ref at a cal edge, pad on 25 ohm, tt / ss / ff | | 0.0035 / 0.025 / 0.0020 fC | `rx_path` bench, 2026-12-20 |
| PRBS7 errors through the whole lane at 12 Gb/s, aggressors switching, detector on, tt / ss / ff | 0 | 0 / 0 / 0 in 256 bits each | `lane` bench in the sign-off run of commit 70a74d9 (2026-12-22) at the model's codes 27 / 34 / 44, trims 15 and 15; 0 / 0 / 0 at codes 29 / 33 / 43 in that of eae24f8 |
| eye height at the sampler input, tt / ss / ff | at least 60 mV at ss | 207.2 / 162.5 / 215.2 mV (206.7 / 162.3 / 214.9 in the run of eae24f8) | same runs |
| eye width at the sampler input, tt / ss / ff | at least 0.45 UI at ss | 0.828 / 0.703 / 0.844 UI, in both runs | same runs |
| the model's eye width at the sampler input on the same bits against the lane's, tt / ss / ff | within 20 % | 0.00 / +6.67 / +1.85 % (model 0.828 / 0.750 / 0.859 UI), in both runs | same runs, the model's eye from the model |
| sampler decisions from the eye's best vertical opening, even and odd, tt / ss / ff | | -19.9, -19.9 / -10.3, -10.2 / -17.3, -17.1 ps at codes 27 / 34 / 44, and -14.9, -15.0 / -13.5, -13.3 / -19.3, -19.3 ps at 29 / 33 / 43 (the detector locks on the crossings, design notes, Model timing read against the wrong centre) | same runs |
| worst sampler offset after trim, 30 mismatch seeds, input on 25 ohm, tt / ss / ff | at most 8 mV | 15.6 / 21.8 / 16.5 mV (not met; 4.7 / 6.2 / 5.7 mV in attempt 4, kept out of the tree) | `sampler` bench |
| sign comparator's input offset and the detector path's lock spread over 20 mismatch seeds, tt / ss / ff | budget 15 mV | 35.8 / 40.5 / 34.8 mV and 1.5 / 2.7 / 1.3 ps; 6 of 20 detectors not working at ss | `make spread`, 2026-12-22 |
| TX plus RX energy in data mode, detector on, forwarded clock over 16 lanes, tt | at most 0.7 pJ/bit | 0.315 pJ/bit, of it 0.027 detector path | same run at tt |
| TX die supply ripple, tt / ss / ff | | 4.6 / 3.5 / 6.3 mV | same runs |
| lane CPU seconds a compared bit, tt, settle included | target 2 | 5.58 at a 2 ps step and reltol 3e-4 (5.38 at ss, 5.65 at ff) in the sign-off run of 70a74d9; 11.46 at a 2 ps step and reltol 5e-4 (11.05 at ss, 11.18 at ff) in that of eae24f8, 10.35 on the same decks in the run of 03f345b; 7.79 and 10.68 at 2.5 ps in the sign-off runs of 5a96c13 and 73ac070; 4.97 in attempt 3 on the line before the thermometer | `lane` bench |
| CI wall time, `bash .ci/run` on a clean clone, eight cores | at most 60 minutes | 1,509 s, 25.2 minutes (commit 70a74d9, 2026-12-22, on a machine that ran every deck in about half the CPU time of the earlier runs); 3,330 s, 55.5 minutes (commit eae24f8, with the sampler bench and the pump fault's three model runs); 3,093 s for 03f345b, 2,916 s for 73ac070, 2,249 s for 5a96c13 | 2026-12-21 and 22 |
| logic bench: failed assertions over its cases, both dies joined only by the model's lanes, the forwarded clock and the sideband | 0 | 0 in 10 cases (all lanes good, two repaired onto the spares, a third flagged, a sampler offset beyond the trim range, a lane repaired after it failed the PRBS check, the sideband delay at four points of a word clock with every divider phase set, transition-free data under 57 ps of drift) | model (Verilator), logic bench |
| training from reset to data mode with one lane repaired, tt / ss / ff | at most 10 us | 6.376 / 6.566 / 6.819 us (6.574 / 6.592 / 6.819 in the run of eae24f8) | model bench in the sign-off run of 70a74d9, model with parameters from block runs at each corner |
| word errors and pinned lanes while the clock path drifts between the supply and temperature ends, both ways, tt / ss / ff | 0 | 0 and 0 over 6,144 words at each corner (drift at code 47 of 50.8 / 60.3 / 43.0 ps) | same runs |
| healthy lanes repaired, every lane's detector (from its recorded spread) and samplers under mismatch, tt / ss / ff | 0 | 0 / 0 / 0, smallest pass range 0.727 / 0.654 / 0.750 UI | same runs |
| timing margin at an estimated 1e-12, lane at three sigma of lock spread, tt / ss / ff | stretch, at least 0.25 UI | 0.330 / 0.036 / 0.404 UI (bathtub opening 0.606 / 0.477 / 0.626 UI); 0.360 / 0.108 / 0.444 in the run of eae24f8, before the model's detector block run took the word timing block | same runs, the model's statistical budget with the jitter and noise it states |
| output bits unknown after reset, both dies | 0 | 0 of 2,348 | reset test (Icarus) in the sign-off run |
| lane solver against gear at 2e-4 with a 1 ps step, first 4 ns at tt | aim 1 ps and 2 mV | 0.54 ps on `ckd`, 0.22 ps and 0.13 mV at the RX pad (at the former 2 ps step 0.10, 0.08 ps and 0.27 mV) | `make fidelity` on commit 658fd17 with the 2.5 ps step, 2026-12-21 |

CPU minutes a corner of each bench in the sign-off run of eae24f8 against the budgets of the
architecture's run-cost table; every figure is the bench's own `cpu_s` over the processes it
started. The same decks take 30 to 60% more CPU time in one run than in another on this machine
(design review, W2): the sampler bench took 4.2, 4.1 and 4.0 CPU minutes in the failed sign-off run of
360b91a and 5.3, 5.3 and 4.4 in this one.

| Bench | Runs in CI | CPU minutes a corner, tt / ss / ff | Budget |
|---|---|---|---|
| lane (model's stage, then two ngspice processes) | tt, ss, ff | 6.3 + 48.9 / 6.0 + 47.1 / 5.9 + 47.7 | 4 + 46, not met (`bench_cpu`) |
| model (block runs, Verilator build, four cases, margin budget) | tt, ss, ff, and the pump fault's three | 6.0 / 6.2 / 6.0 (block runs 4.2 / 4.5 / 4.4) | 5, not met (`bench_cpu`, `block_runs_cpu`) |
| sampler (30 mismatch seeds, six decks, two at a time) | tt, ss, ff | 5.3 / 5.3 / 4.4 | 5, not met at tt and ss in this run (`bench_cpu`) |
| delay_line | tt, ss, ff, and the unit-40 fault's three | 9.0 / 9.7 / 8.8 | 4, not met (`delay_line_cpu`) |
| delay_tracking | tt, ss, ff | 16.1 / 17.1 / 16.1 | 21 |
| phase_detector | tt, ss, ff | 22.1 / 20.5 / 23.1 | 18, not met (`bench_cpu`) |
| clock_path, channel | tt, ss, ff; tt | not printed by the decks | under 2, not shown |
| logic (block runs at tt, Verilator build, ten cases) | once, and the deskew fault's rerun | 6.6 (block runs 4.4) | 6, not met (`bench_cpu`) |
| reset | once | 0.09 | 6, with logic |

The spec stage took 2,683 s and the three faults' reruns 443 s, 3,330 s (55.5 minutes) in all
with the tests and set-up; 807 tests passed and one listed miss failed as expected (six of 20
detectors at ss under mismatch). Two planted faults were caught:
`tests/faults/deskew_sign_inverted.patch` by row logic_failures over the logic bench's cases and
`tests/faults/unit40_p_switch.patch` by row delay_monotonic on the static delay_line bench at
tt, ss and ff. The third, `tests/faults/pump_dn_cap_equal.patch` (the pump's DN capacitor sized
as its UP one), stops the model bench's block runs at every corner, because the detector then has
no zero near the eye centre, and signoff counts a row without a value as no catch, so that run
ended SIGNOFF FAIL on the faults check. The fault now stands in `signoff/pending`
(`slice:faults:pump_dn_cap_equal`), which turns that check open; a whole sign-off run with that
row has not been made.

Every lane's delay code from reset to data mode in the model bench's training case at tt (model,
`make trace` from a `signoff sim` run of the model bench on 2026-12-21, lane 7 repaired):

![training trace](doc/img/training_trace.png)

The lane's CPU cost stays above its target after three recorded attempts (`doc/attempts/`), so
`lane_cpu` stands in `signoff/pending`. The same deck's CPU time varies by half from run to run
on this machine, so each figure carries that spread. The datasheet (`doc/datasheet.rst`)
carries the block figures with the runs that made them.

## Set-up and use

The project needs these tools on the machine, which it does not install itself: ngspice 45
with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI), Python 3.11, and `signoff`, the
sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`. Verilator 5.046 and Icarus
Verilog 13 run the logic and the model. Where either is missing, `.ci/run` installs Debian's
package of it, an older version with which the project has not been run.

Two commands do all the set-up (they install the Python packages of `requirements.txt` first and
write the kit cells' capacitance-only netlists into `build/kit/`):

    make lane     # runs the lane at tt and prints its figures (about 20 minutes on two free cores)
    make check    # runs the tests, prints signoff/pending, then the whole sign-off

`make lane` ends with make's "Error 1" when any row that the lane feeds has no figure, because
`signoff sim` exits non-zero then; a passing lane reads `errors=0` on its figures' line and
"met" on every row line.

`make logic` runs the logic bench (the model's block runs at tt, a Verilator build of both dies,
the model and the testbench, then every case of `tests/cases/logic_*.case`; about six CPU
minutes), `make reset` the reset test under Icarus, and `make lint` Verilator's lint of both
dies with -Wall.

`make model CORNER=ss` runs the model bench at one corner: the model's block runs at that
corner, then its cases on both dies' logic (training with one lane repaired, the clock path
drifting between the ends of the supply and temperature range both ways, and every lane's
detector and samplers under mismatch); about six CPU minutes. The lane bench runs the same
stage first and takes the transistor lane's delay and trim codes from the lane that the logic
trained on the model. `make trace` runs the model bench at tt and draws every lane's code
through training into `doc/img/training_trace.png`. `make fidelity` compares the lane's
solver with gear at reltol 2e-4 over the first 4 ns. `make plots` redraws the PNG plots in
`doc/img/` from the last runs.

`make sampler CORNER=ss` runs the sampler bench at one corner: 30 fixed mismatch seeds, the
offset calibration's trim search with the input on 25 ohm, then each sampler's residual offset
(about five CPU minutes). `make spread` runs the detector's block run over 20 fixed mismatch
seeds at tt, ss and ff and writes `model/detector_spread.txt`, from which the model bench draws
every lane's lock offset (about 40 CPU minutes a corner). `make budget` draws the statistical
margin budget's bathtubs and eyes (`budget/statistical_eye.py`) from the model bench's block
runs of a sign-off run into `doc/img/`. `make crossed` runs each block's shortest bench at the
crossings of process, supply, temperature and passives that the locked corners leave out
(`benches/crossed.toml`; about 50 CPU minutes a crossing), recording failures and running on.

## Layout

| Folder | What it holds |
|---|---|
| `circuits/` | one SPICE file a block (the delay line holds its unit and stage subcircuits too), with the reasons for its sizes beside the devices |
| `benches/` | ngspice decks, the command benches and the logic and reset testbenches; `benches/lib/` holds bench models (channel, package supply, neighbours, the other lanes' clock inputs), `benches/blocks/` the model's block-run decks |
| `rtl/` | the logic of both dies, one module a file: the lane slices `rx_lane` and `tx_lane`, the control slices `rx_control` and `tx_control`, and the die tops `rx_die` and `tx_die` |
| `model/` | the real-number model of the 18 lanes and the forwarded clock, and its parameter and case readers |
| `golane/` | measurements in Python (bits, eye, energy, channel, delay table, codes, kit netlists, the delay line held at a code, the model's block runs, the model's builds, cases and eye, the sampler's offset search, the detector's spread, training traces, the logic benches' results), each with tests in `tests/` |
| `budget/` | the statistical margin budget: bathtub and statistical eye from the block runs' pulse responses, with its jitter and noise assumptions |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes, records of attempts, plots |
| `scripts/` | the kit cells' capacitance-only netlists, the detector's mismatch spread and the plot generators |

Python packages come from PyPI: numpy, scipy, matplotlib and pytest.
