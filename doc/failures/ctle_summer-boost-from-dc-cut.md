# ctle_summer: boost only from cutting the DC gain

In the first cut each high-pass unit of the summer carried the same current as the buffer unit it replaced. The high-pass path's gain at 6.25 GHz was no larger than the buffer path's, so raising the mix code only took gain away at low frequency. At tt the gain from the pads to the CTLE output at 6.25 GHz fell from −5.5 dB at mix 0 to −6.7 dB at mix 7, while the boost rose from −0.5 to 15.6 dB. The codes that leave a usable eye (mix 3 and 4) carried 2.9 and 4.7 dB (ctle_ac at tt, schematic, 2026-12-20).

Each high-pass unit now takes 1.5 times the buffer unit's current, with 9 fins a side and a 24-fin tail. The dummy unit is scaled to match, so each path still sees the load of eight of its own units. At tt the gain at 6.25 GHz now rises from −5.6 dB at mix 0 to −4.8 dB at mix 7. Mix 3 carries 4.0 dB of boost and mix 4 carries 6.1 dB (same bench).

The summer draws 770 µA instead of 615 µA at mix 4, and its output common mode falls from 0.555 V to 0.519 V (ctle_op at tt). The lane trained on the new model picked pole 0 and mix 3 at tt and ss_hot, and pole 1 and mix 4 at ss_cold. It carried 160 bits without error at all three corners, with eye heights of 200.7, 146.0 and 217.5 mV against 187.8, 142.3 and 210.2 mV before the change. These runs used `python -m benches.lane --corner CORNER` on 2026-12-20 (schematic).
