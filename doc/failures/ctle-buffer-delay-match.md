# ctle_buffer: buffer faster than the high-pass path

The first buffer had a bandwidth above 40 GHz and a group delay of 2.2 ps at 6.25 GHz, against 5 to 13 ps for the high-pass path over its four pole codes. The two paths then add with up to 10 ps between them and the boost loses its shape at the high pole codes.

A first-order high-pass has the group delay of a low-pass with the same pole, so the passive path is not the fast one. We set the buffer's bandwidth with a load capacitor instead of with its current: 6.5 fF on each 1 k load gives about 16 GHz and 9 ps, the middle of the high-pass range. The mismatch at tt is now between −4 and +3 ps over the pole codes.
