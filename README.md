# golane

golane is a 12 Gb/s die-to-die PHY slice on the ASAP7 predictive FinFET kit: one single-ended
data lane and the forwarded clock of a UCIe-style link from a switch core die to a retimer
chiplet over 8 mm of organic package. Each lane carries a 16-bit word at 750 MHz. The receiver
deskews each lane with a delay line that a data-delay linear phase detector trains. The design
is schematic only: hand-written SPICE blocks for ngspice, with ideal resistors and capacitors
and an estimated 0.15 fF on every local net.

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
Only the channel is a bench model; the figures of later work (the real-number model, the logic,
the flow) are not built yet and are listed in `signoff/pending`. The lane figures come from the
`lane` bench with trapezoidal integration at reltol 5e-4 and a 2 ps largest step, at the codes
of `benches/lane_codes.toml`, in the sign-off run of `.ci/run` on a clean clone on 2026-12-20.
A transient run has no device noise, so 0 errors in 256 bits shows an open eye, not a low error
rate.

| Figure | Limit | Value | Run |
|---|---|---|---|
| channel loss at 6 GHz, pads excluded | 3.9 to 4.1 dB | 3.996 dB | bench model, `channel` bench at tt, 2026-12-19 |
| channel pulse against the inverse FFT of S21 | at most 3 % | 0.119 % | bench model, `channel` bench at tt, 2026-12-19 |
| TX driver output resistance, tt / ss / ff | 37.5 to 62.5 ohm | 48.9 / 61.2 / 38.8 ohm | `tx_path` bench, 2026-12-20 |
| forwarded clock duty cycle at the far end, tt / ss / ff | 49 to 51 % | 50.09 / 49.81 / 50.37 % | `tx_path` bench, 2026-12-20 |
| delay-line range, tt / ss / ff | at least 104 ps at ff | 231.5 / 297.9 / 203.3 ps | `delay_line` bench (thermometer line, 24 stages a half), sign-off run of `.ci/run` on commit d30fb49, 2026-12-20 |
| delay-line largest step and reversals, tt / ss / ff | at most 6 ps, none | 2.95 / 3.86 / 2.64 ps, none | same runs |
| tracking headroom: range less one UI and twice the clock path's drift, tt / ss / ff | at least 0 | 29.8 / 80.3 / 17.3 ps | same runs |
| edges more than a step off at code steps on a running clock, and runt pulses, tt / ss / ff | 0 | 0 / 0 / 0 | same runs |
| detector zero crossing from the samplers' pass-range centre, worse word phase, tt / ss / ff | within 4 ps | +8.8 / +5.5 / +8.8 ps; +3.6 / +9.6 / +7.0 ps with wire = 2 (not met) | `phase_detector` bench, same sign-off run |
| detector gain, tt / ss / ff | at least 6 mV/ps a word | 11.21 / 6.59 / 9.69; 13.71 / 8.64 / 6.46 with wire = 2 | same runs |
| overlapping UP and DN intervals within a quarter UI of the zero, tt / ss / ff | 0 | 0 / 2 / 0 (not met at ss); 0 at every corner with wire = 2 | same runs |
| charge crossing from pad to ref at a cal edge, pad on 25 ohm, tt / ss / ff | | 0.0035 / 0.025 / 0.0020 fC | `rx_path` bench, 2026-12-20 |
| PRBS7 errors through the whole lane at 12 Gb/s, aggressors switching, detector on, tt / ss / ff | 0 | 0 / 0 / 0 in 256 bits each | `lane` bench, codes 65 / 61 / 51 on the thermometer line |
| eye height at the sampler input, tt / ss / ff | at least 60 mV at ss | 205.8 / 164.1 / 213.9 mV | same runs |
| eye width at the sampler input, tt / ss / ff | at least 0.45 UI at ss | 0.828 / 0.688 / 0.859 UI | same runs |
| sampler decisions from eye centre, even and odd, tt / ss / ff | | +0.8, +1.1 / -0.4, -0.3 / +0.4, +0.7 ps | same runs |
| TX plus RX energy in data mode, detector on, forwarded clock over 16 lanes, tt | at most 0.7 pJ/bit | 0.327 pJ/bit, of it 0.027 detector path | same run at tt |
| TX die supply ripple, tt / ss / ff | | 4.5 / 3.6 / 6.0 mV | same runs |
| lane at ss with every wire load doubled: errors, eye height and width | stretch, 60 mV and 0.45 UI | 0 in 256 bits, 138.1 mV, 0.609 UI | `lane` bench at ss, wire = 2, code 44 |
| lane CPU seconds a compared bit, tt, settle included | target 2 | 4.97 in attempt 3; 12.76 in the sign-off run of commit d30fb49, 2026-12-20, with the 508-device thermometer line and about 16 ngspice processes on eight cores | `lane` bench at tt |
| CI wall time, `bash .ci/run` on a clean clone, eight cores | aim 30 minutes | 5,666 s (commit d30fb49; 5,168 s for b71fd56, 825 to 1,274 s before the delay_line and phase_detector command benches) | 2026-12-20 |
| lane solver against gear at 2e-4 with a 1 ps step, first 4 ns at tt | aim 1 ps and 2 mV | 0.10 ps on `ckd`, 0.08 ps and 0.27 mV at the RX pad | `make fidelity` |

The last whole sign-off run (`.ci/run` on a clean clone of commit d30fb49 with an empty HOME,
2026-12-20) ended SIGNOFF OPEN: 250 tests passed, every failing item is listed in
`signoff/pending`, and the planted fault (`tests/faults/unit40_p_switch.patch`) was caught by
row delay_monotonic. The commits after it change only documents, comments in
`circuits/phase_detector.sp`, the reasons in `signoff/pending`, and the delay_line bench's
pin stimulus code, rewritten with one helper; that bench's decks were compared before and after
for several schedules and are identical, but no sign-off run followed.

The lane runs in the sign-off at tt, ss, ff and ss with wire = 2, two ngspice processes each.
The lane's CPU cost stays above its target after three recorded attempts (`doc/attempts/`), so
`lane_cpu` stands in `signoff/pending`. The same deck took from 4.97 to 7.91 CPU s a bit at tt
on this machine on one day, so the figure carries that spread. The datasheet (`doc/datasheet.rst`) carries the block
figures with the runs that made them.

## Set-up and use

The project needs these tools on the machine, which it does not install itself: ngspice 45
with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI), Python 3.11, and `signoff`, the
sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`.

Two commands do all the set-up (they install the Python packages of `requirements.txt` first and
write the kit cells' capacitance-only netlists into `build/kit/`):

    make lane     # runs the lane at tt and prints its figures (about 20 minutes on two free cores)
    make check    # runs the tests, prints signoff/pending, then the whole sign-off

`make lane` ends with make's "Error 1" even when the lane passes, until the real-number model
is built: `signoff sim` exits non-zero whenever a row that the bench feeds has no figure, and
row model_agreement (the model's eye width against the lane's) has none yet. The lane's
figures and rows are printed above that line: a passing lane reads `errors=0` on its figures'
line and "met" on every row line but model_agreement's, which reads "not measured".

`make codes CORNER=tt WIRE=1` reruns the procedure that sets the lane's delay code at one
corner and wire load (a delay_line run and a lane run); `scripts/lane_codes.py` also takes
the folders of earlier runs (`--delay-run`, `--lane-run`). `make fidelity` compares the lane's
solver with gear at reltol 2e-4 over the first 4 ns. `make plots` redraws the PNG plots in
`doc/img/` from the last runs.

## Layout

| Folder | What it holds |
|---|---|
| `circuits/` | one SPICE file a block (the delay line holds its unit and stage subcircuits too), with the reasons for its sizes beside the devices |
| `benches/` | ngspice decks and the lane's command bench; `benches/lib/` holds bench models (channel, package supply, neighbours, the logic's word timing) |
| `golane/` | measurements in Python (bits, eye, energy, channel, delay table, codes, kit netlists), each with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes, records of attempts, plots |
| `scripts/` | the code procedure, the kit cells' capacitance-only netlists and the plot generators |

Python packages come from PyPI: numpy, scipy, matplotlib and pytest.
