# kelsense

kelsense is a surface-EMG front end for a SKY130 microcontroller, delivered as analog IP: one instrumentation channel with a gain of 200 (46 dB) from 20 Hz to 5 kHz, at most 6 uVrms of input noise and 66 dB of rejection of the shared 1.8 V digital supply at 1 kHz. At reset release it trims its own output to the ADC's mid-scale with a 5-bit successive-approximation search, while the CPU and its timers disturb the supply. It runs from 1.7 to 1.9 V over 0 to 70 C.

Every transistor is sized by gm/ID from tables that the project sweeps itself (gmid/). The blocks are hand-written ngspice subcircuits on the kit's devices (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po), and the calibration logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator. Nothing is drawn yet: every figure below comes from schematic netlists with junction areas and estimated wire loads.

```
 electrodes          lna, gain 40                 stage2, gain 5
 inp --+--- short --[ Cin, Cf, Rps, OTA ]--------[ OTA, R1, R2, R3 ]--+--> vout --> ADC
 inn --+                    | vcm                     | vcm   ^ +-I  |
                            |                         |       |      |
 bias --- vcm (vdd 5/18, filtered, buffered), ib_* ---+   trim_dac   |
                                                              ^      |
 cal_fsm <-- cmp_out -- comparator (vout against vmid) <------+------+
    +--- trim[4:0], cal_short, cal_reset, cal_search, vcm_precharge, cmp_clk
```

## Results

The table below is spec/table.md of `signoff run signoff/kelsense.toml` (the run that `make check` makes), as signoff wrote it. Every figure comes from schematic netlists, the worst over tt_1v80_27c, ss_1v70_0c and ff_1v90_70c and, for offset, cal_time and cmrr_50, over 8 mismatch seeds at each. The last row is the project's own. The signoff verdict of that run is SIGNOFF OPEN: the rows that are not measured belong to parts that are not built yet (the model, the logic bench and the OpenROAD flow), and they stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain from 20 Hz to 5 kHz | at least 45, at most 47 | 45.88 | dB | ss_1v70_0c | 45.88 | 46.071 | met on the schematic |
| Input-referred noise from 10 Hz to 5 kHz, electrode noise excluded | at most 6 | 3.8993 | uVrms | ss_1v70_0c | 3.6016 | 3.8993 | met on the schematic |
| Input-referred supply rejection at 1 kHz | at least 66 | 80.968 | dB | ff_1v90_70c | 80.968 | 83.85 | met on the schematic |
| Output offset from mid-scale after calibration, worst mismatch sample | at most 20 | 9.8227 | mV | ss_1v70_0c sample 1 | 2.0456 | 9.8227 | met on the schematic |
| Calibration done after reset release, 1 MHz clock | at most 150 | 97.254 | us | ss_1v70_0c sample 1 | 97.253 | 97.254 | met on the schematic |
| Supply current after calibration | at most 40 | 23.195 | uA | tt_1v80_27c | 23.195 | 23.195 | met on the schematic |
| Tone gain after self-calibration, whole channel with its logic, typical corner | at least 45, at most 47 | 46.006 | dB | tt_1v80_27c | 46.006 | 46.006 | met on the schematic |
| Tone gain after self-calibration, whole channel with its logic | at least 45, at most 47 | 46.006 | dB | tt_1v80_27c | 46.003 | 46.006 | met on the schematic |
| Phase margin in calibration: the LNA amplifier at unity feedback in reset, and the vcm buffer at its calibration load | at least 45 | 54.286 | deg | ff_1v90_70c | 54.286 | 69.887 | met on the schematic |
| Phase margin of every feedback amplifier in normal operation | at least 45 | 87.917 | deg | ff_1v90_70c | 87.917 | 93.193 | met on the schematic |
| Bias start-up after the supply reaches 90 % of its value | at most 20 | 5.6 | us | ss_1v70_0c | 0 | 5.6 | met on the schematic |
| Model integrated noise against the transistors | at most 15 |  | % |  |  |  | not measured |
| Calibration logic, self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Calibration logic, unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Calibration logic, routing violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Calibration logic, worst setup slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Calibration logic, worst hold slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| CMRR at 50 Hz under mismatch | at least 70 | 59.049 | dB | ff_1v90_70c sample 7 | 59.049 | 97.462 | missed on the schematic (stretch) |
| Input-referred supply rejection at 100 kHz | at least 40 | 60.184 | dB | ss_1v70_0c | 60.184 | 63.174 | met on the schematic (stretch) |
| High-pass corner of the LNA, no lower than 1/(2 pi 2 s), so that Rps Cf stays under 2 s | at least 0.08 | 0.2097 | Hz | ss_1v70_0c | 0.2097 | 1.6696 | met on the schematic |

The stretch row cmrr_50 is missed (59.0 dB at ff_1v90_70c against 70 dB). The LNA is not drawn yet, so the rows that the specification holds on the extracted LNA (gain, noise, psrr_1k and the stretch rows) are met on the schematic only. The datasheet (doc/datasheet.md) gives the figures at each corner, and doc/design_review.rst the cases that the benches cover.

## Use

Two commands set up and run the project on a fresh machine with the tools of its kind (ngspice 45 with Verilator, the sky130A PDK under PDK_ROOT, and `signoff`):

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the gm/ID tables and the co-simulation library, and runs the whole channel at tt_1v80_27c: power-up, calibration with its logic, then a 1 mV tone at 1 kHz, printing its figures |
| `make check` | the same build, the unit tests (pytest), then `signoff run signoff/kelsense.toml` over every corner, printing signoff/pending and the time of the run; CI runs this through `.ci/run` |

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It judges the benches against the locked rows in signoff/kelsense.limits.toml. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

Other targets: `make blocks` runs the block-level benches (stage 2 step response with the trim DAC, trim reach, vcm gain, comparator decisions) at the three corners and writes doc/records/blocks.txt; `make crossings` runs them at the crossings of the ranges (fast devices hot at 1.7 V, slow devices cold at 1.9 V, and resistors against transistors) into doc/records/crossings.txt, together with the stability and startup benches at the supply crossings; `make plots` redraws the curves in doc/plots/.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | the blocks, one subcircuit a file; kelsense.sp is the analog top that the benches include; trim_dac.sp and stage2_feedback.sp are written by the scripts beside them |
| rtl/ | cal_fsm.sv and its co-simulation wrapper |
| benches/ | the channel benches (plain ngspice decks), their measurement module measure.py, and block benches in benches/blocks/ |
| gmid/ | the gm/ID sweep and sizing tool (`python3 -m gmid pfet_01v8 18 3.5e-6 --l 2`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design review, design failure notes, block records and plots |
