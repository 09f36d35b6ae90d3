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
 ck 6G -> tx_serializer (1010) -> tx_driver -> pad ~ 8 mm ~ pad, 50 ohm -> clock_receiver -> delay_line -> ckd
                                                      ckd -> rx_divider (ck3, ck1g5), receiver_copy -> detector clock
                         data pad -> data_receiver -> phase_detector -> charge_pump -> sign_comparator -> sign
```

## Results

Every figure is from schematic (transistor) simulation in ngspice unless it says otherwise.
Only the channel is a bench model; the figures of later work (the real-number model, the logic,
the flow) are not built yet and are listed in `signoff/pending`.

| Figure | Limit | Value | Run |
|---|---|---|---|
| channel loss at 6 GHz, pads excluded | 3.9 to 4.1 dB | 3.996 dB | bench model, `channel` bench at tt, 2026-12-19 |
| channel pulse against the inverse FFT of S21 | at most 3 % | 0.119 % | bench model, `channel` bench at tt, 2026-12-19 |
| TX driver output resistance, tt / ss / ff | 37.5 to 62.5 ohm | 48.9 / 61.2 / 38.8 ohm | schematic, `tx_path` bench, 2026-12-19 |
| forwarded clock duty cycle at the far end, tt / ss / ff | 49 to 51 % | 50.20 / 50.02 / 50.42 % | schematic, `tx_path` bench, 2026-12-19 |
| RX data path wrong bits (104 bits, data at eye centre), tt / ss / ff | 0 | 0 / 0 / 0 | schematic, `rx_path` bench, 2026-12-19 |
| PRBS7 errors through the whole lane at 12 Gb/s, tt, aggressors switching | 0 | 0 in 264 bits | schematic, `lane` bench at tt, code 72, blocks of commit e8a115e, 2026-12-19 |
| eye height and width at the sampler input, tt | | 208 mV, 0.83 UI | same run |
| TX plus RX energy, forwarded clock over 16 lanes, tt | at most 0.7 pJ/bit | 0.279 pJ/bit | same run |

The lane run is not yet part of the sign-off (it takes over an hour), so its rows stay in
`signoff/pending`. The datasheet (`doc/datasheet.rst`) carries the block figures with the runs
that made them.

## Set-up and use

The project needs these tools on the machine, which it does not install itself: ngspice 45
with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI), Python 3.11, and `signoff`, the
sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`.

Two commands do all the set-up (they install the Python packages of `requirements.txt` first):

    make lane     # runs the lane at tt and prints its figures
    make check    # runs the tests, prints signoff/pending, then the whole sign-off

`make codes CORNER=tt` reruns the procedure that sets the lane's delay and trim codes (about an
hour of CPU). `make plots` redraws the PNG plots in `doc/img/` from the last runs.

## Layout

| Folder | What it holds |
|---|---|
| `circuits/` | one SPICE subcircuit a block, with the reasons for its sizes beside the devices |
| `benches/` | ngspice decks and the lane's command bench; `benches/lib/` holds bench models (channel, package supply, neighbours, the logic's word timing) |
| `golane/` | measurements in Python (bits, eye, energy, channel, delay table, codes), each with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes, records of attempts, plots |
| `scripts/` | the code procedure and the plot generators |

Python packages come from PyPI: numpy, scipy, matplotlib and pytest.
