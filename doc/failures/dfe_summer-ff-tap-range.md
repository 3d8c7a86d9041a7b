# dfe_summer: tap range short at ff_cold

The first cut had 360 Ω loads and 72-fin main tails. Its tap range at ff_cold was ±87.8 mV (dfe_summer_dc, ff_cold, schematic), under the ±90 mV that the tap needs.

The tap unit is a fixed 10 µA mirrored from vbn, so the range follows res_scale, and ff_cold takes 15 % off the loads. The nominal range must therefore be about 106 mV.

We raised the loads to 380 Ω and cut the main tails to 68 fins each, so that the common-mode drop at the largest code stays below 0.2 V at the ss corners. The range is now ±92.5 mV at ff_cold and ±103 mV at tt, with the largest-code drop at 193 mV at ss_hot (dfe_summer_dc and dfe_summer_ac).
