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

RESULTS_TABLE

## Use

Two commands set up and run the project on a fresh machine with the tools of its kind (ngspice 45 with Verilator, the sky130A PDK under PDK_ROOT, and `signoff`):

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the gm/ID tables and the co-simulation library, and runs the whole channel at tt_1v80_27c: power-up, calibration with its logic, then a 1 mV tone at 1 kHz, printing its figures |
| `make check` | the same build, the unit tests (pytest), then `signoff run signoff/kelsense.toml` over every corner, printing signoff/pending and the time of the run; CI runs this through `.ci/run` |

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It judges the benches against the locked rows in signoff/kelsense.limits.toml. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

Other targets: `make blocks` runs the block-level benches (stage 2 step response with the trim DAC, trim reach, vcm gain, loop margins, bias start-up) at the three corners and writes doc/records/blocks.txt; `make plots` redraws the curves in doc/plots/.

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
