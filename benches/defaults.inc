* bench parameters: code 1000, no probe, an AC input of 1 V differential, no tone
.param code=8 probe=0 dm_v=0 dm_i=0 cm_v=0 cm_i=0
.param out_cm_v=0 out_cm_i=0 lead_v=0 lead_i=0
.param ramp=0 ac_in=1 ripple_ac=0 tone_vpk=0 tone_hz=1meg tone_phase=90
