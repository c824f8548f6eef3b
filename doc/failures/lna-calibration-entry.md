# Calibration entry with the LNA output below vcm

cal_reset was low while rst_n was low, so the LNA input nodes were left where the supply ramp put them, about 0.22 V against a vcm of 0.49 V. With the feedback well at out, the OTA held out near its inputs at about 0.2 V. Stage 2 then saturated low, and its R1 drew about 2.3 uA from vcm. When cal_reset closed at reset release, the vcm buffer also had to charge Cin on noninv by 0.27 V. Its class-A output sources only about 1 uA, so vcm fell to 0.24 V and rang up to 0.71 V. It was still more than 10 mV off 15 us later, when the search started. At tt_1v80_27c and ss_1v70_0c the search ended on code 15 for every sample, and offset_tran reached -30 mV and -18 mV. At ff_1v90_70c the entry settled in time. The earlier network had only worked because it left out at the upper rail before reset, so that stage 2 pushed current into vcm.

cal_fsm now resets cal_short and cal_reset high, so the LNA is shorted and at unity feedback for the whole of the chip's reset and holds vcm when the search starts.
