# lane: err[7:0] decisions against the sample at the clock crossing

The lane compares each err[k] with the decision that slicer E should make on the I summer's sample, taken at ck_i's 50 % crossing, and skips samples within 10 mV of slicer E's threshold. After the summer change of doc/failures/ctle_summer-boost-from-dc-cut.md, the signoff run of 2026-12-20 counted err_errors of 1 at ff_cold and 2 at ss_cold with doubled wires, and 0 elsewhere. The data bits were right at every corner.

Each of the three samples lay 10.7 to 11.5 mV above the threshold at the crossing, where slicer E decided 0. Read later in the aperture, the same samples dip below the threshold. At ff_cold, sent bit 80 reads 149.6 mV at the crossing and 130.2 mV 2 ps later, against a threshold of 138.1 mV. At ss_cold with doubled wires, bits 50 and 152 read 145 mV at the crossing and 126.5 mV 4 ps later, against 134.4 mV. The dip is the kickback of slicers I and E on the summer output as they start to regenerate (L3). Its depth grows with the summer's output swing, and the summer now drives about 10 % more signal at 6.25 GHz. A sample that sits near the data level, where the trained margin puts slicer E, can therefore be decided either way.

The threshold itself comes from a block deck in which the slicer is driven through 230 Ω from an ideal source, so it does not see the other slicer's kickback. We have not changed the err check or the slicers. The misses are listed in signoff/pending (`err_check`) until the comparison accounts for the aperture, for example by comparing only samples that stay 10 mV clear of the threshold from the crossing to 10 ps after it.
