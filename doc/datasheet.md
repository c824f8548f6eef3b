# kelsense datasheet

kelsense is one surface-EMG channel for a SKY130 microcontroller. The differential electrode signal is amplified by 200 (46 dB) from 20 Hz to 5 kHz and presented to the ADC around its mid-scale. A capacitive-feedback LNA with a gain of 40 is followed by a non-inverting stage of gain 5. The LNA's reference vcm is 5/18 of the supply, filtered below 1 Hz and buffered, and stage 2 restores the output to 1.8 vcm, which is vdd/2. At reset release the calibration logic trims the remaining output offset with a bipolar 5-bit current DAC into stage 2's summing node, and the channel then runs with the code held.

Every figure in this datasheet comes from schematic netlists (with junction areas and estimated wire loads) of the named run. No layout has been drawn.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared digital supply and ground |
| inp, inn | input | electrodes, AC-coupled inside | differential EMG input |
| vout | output | vdd/2 at rest | to the ADC and the comparator |
| vmid | input | vdd/2, DC | the ADC's mid-scale reference, read only by the comparator |
| cal_short, cal_reset | input | logic, active high | input short and feedback-capacitor reset |
| cal_search | input | logic, active high | half-step cell of the trim DAC, on during the search |
| vcm_precharge | input | logic, active high | charges the vcm filter while the chip is in reset |
| trim4 to trim0 | input | logic | DAC code, trim4 is the MSB; a higher code raises vout |
| cmp_clk | input | logic | comparator clock; the comparator draws no current while it is low |
| cmp_out | output | logic | high when vout is above vmid |

The complete IP adds cal_fsm (rtl/cal_fsm.sv), with clk (1 MHz) and rst_n in and cal_done out. Logic levels reach the analog blocks through sky130_fd_sc_hd buffers and inverters.

## Operating sequence

| Step | Cycles of the 1 MHz clock | What happens |
|---|---|---|
| reset | while rst_n is low | vcm_precharge is high, so the vcm filter follows the divider through 100 kohm |
| start | 16 | cal_short and cal_reset close, vcm_precharge opens, the code is 10000 with cal_search high |
| search | 5 times 16 | the comparator fires on the falling clock edge, and the trial bit is cleared when vout is above vmid; the next bit is set and settles for 14 cycles |
| release | 8 + 8 | cal_search and cal_short fall; 8 cycles later cal_reset falls on a falling clock edge and the reset switches open over about 2.5 us; cal_done rises 8 cycles later |
| run | | code held, cmp_clk low, cal_done high |

The calibration ends 97.3 us after reset release.

## Characteristics

CHARACTERISTICS

## Offset before and after trim

OFFSET

## Frozen reset noise

The noise on the LNA inputs at the moment cal_reset opens is held on Cin and appears at vout, where it decays with Rps Cf (about 0.7 s at tt). ngspice's devices are silent in a transient, so this term is an estimate from .noise in the reset configuration (noise bench, frozen_noise_mv): FROZEN.

## Curves

![gain](plots/gain.png) ![noise](plots/noise.png) ![calibration](plots/calibration.png)
