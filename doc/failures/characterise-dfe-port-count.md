# characterise: dfe instances one code pin short after the 8-bit margin

When the margin DAC grew from 7 to 8 code bits, the dfe level gained the pin m7, and two decks that model/characterise.py writes itself still tied 31 code pins of the dfe level instead of 32: the clock path deck (`clock_deck`) and the tap waveform deck (`tap_wave_deck`), which had been written against the 7-bit level at the same time. ngspice stopped on both with "incomplete or empty netlist", so characterisation failed and every lane and model run of the first clean-clone CI run of the merged design (2026-12-21) stopped before its transient. The block benches of that run (dfe_settle, ctle_ac, slicer_mc) were not affected.

Both decks now tie 32 code pins. `tests/test_characterise.py::test_every_dfe_instance_matches_the_level_ports` builds the front end, clock path and tap waveform decks and checks that each dfe instance carries exactly as many nodes as the `.subckt dfe` line of netlist/dfe.sp has ports, so the next change of the level's ports fails in the unit tests instead of in the lane. Characterisation at tt then ran through (`python -m model.characterise --corner tt`, 167 CPU s).
