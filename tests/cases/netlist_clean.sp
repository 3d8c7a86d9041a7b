* a clean two-level hierarchy: transistors, R and C only
.include netlist_leaves.sp

.subckt mid inp inn outp outn vdd vss
xpair inp inn xp xn tail vdd vss PAIR
xbuf_p xp outp vdd vss inv
xbuf_n xn outn
+ vdd vss inv
ntail tail vdd vss vss nmos_lvt l=20n nfin=8 asej={8 * 27n * 34n} adej={8 * 27n * 34n}
+ psej={2 * (8 * 27n + 34n)} pdej={2 * (8 * 27n + 34n)}
cw_xp xp vss {0.15f*wire_scale*cap_scale}
.ends

.subckt lane inp inn outp outn vdd vss
xmid inp inn outp outn vdd vss mid
.ends

* never instantiated below lane, so its source is no concern here
.subckt spare a b
bspare a b v=v(a)*2
.ends

* the testbench around the lane may use sources
vsupply vdd 0 0.7
xdut inp inn outp outn vdd 0 lane
