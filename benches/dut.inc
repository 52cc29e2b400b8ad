* the macro under test, every pin on the fixture's nets
xdut inp inn outp outn vcm ibias code0 code1 code2 code3 pd
+ short0 short1 short2 short3 short4 short5 vdda 0 vddd 0 cascodeladder
+ probe={probe} dm_v={dm_v} dm_i={dm_i} cm_v={cm_v} cm_i={cm_i}
+ out_cm_v={out_cm_v} out_cm_i={out_cm_i} lead_v={lead_v} lead_i={lead_i}
