# bias_gen: false operating point at ff_cold

The first ff_cold operating point of a 20 µA source into the 4-fin reference diode came back with the diode node at −3.4e7 V and no convergence message. The same deck gave 0.337 V at tt.

From the default initial guess the solver settled on a non-physical solution of the BSIM-CMG diode, where the cold fast device conducts almost nothing at the starting voltages. Every bench that makes vbn from an ideal current into a diode is exposed to it.

Our benches now set `.nodeset v(iref)=0.33 v(vbn)=0.33`, and ff_cold then gives 0.324 V. Benches of the other blocks that build vbn the same way need the same nodeset.
