# LNA mirror load flicker noise

The first OTA used an NMOS mirror load of W = 4.2 um, L = 8 um. The input-referred noise from 10 Hz to 5 kHz was 10.1 uVrms at tt_1v80_27c, and 9.7 uVrms of it was flicker noise of the two load devices. The load's flicker noise, referred to the input, scales with (gm_load/gm_input)^2/(W·L), so at a fixed current it falls with the square of the channel length.

Each load device is now two W = 8 um, L = 20 um devices in series (L = 40 um in effect, gm/ID 8). The total is 3.75 uVrms, of which the loads give 2.1 uVrms.
