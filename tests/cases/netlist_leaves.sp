* leaves shared by the netlist check cases

.SUBCKT Inv in out VDD vss
NP out in vdd vdd PMOS_LVT l=20n
+ ASEJ=27n*34n adej='27n * 34n' psej=122n pdej=0.122u
+ nfin=2
NN out in vss vss nmos_lvt l = 20n nfin = 1 asej = 0.918e-15 adej=918a psej=122n pdej=122n   ; B1 in a comment is no element
C1 out vss {0.15f*wire_scale*cap_scale}
.ENDS

.subckt pair inp inn outp outn tail vdd vss
* E1 outp outn inp inn 2 is only a comment
N1 outp inp tail vss nmos_lvt l=20n nfin=4 asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={2 * (4 * 27n + 34n)} pdej={2 * (4 * 27n + 34n)}
N2 outn inn tail vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)}
R1 vdd outp {2k*res_scale}
R2 vdd outn {2k*res_scale} $ load
.ends pair
