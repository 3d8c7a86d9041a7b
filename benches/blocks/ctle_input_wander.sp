ctle_input_wander: CTLE input baseline from rest under the lane's PRBS7, front end alone

* The transmitter lines are generated from benches.lane (PRBS7, and PRBS9 at the tt lane run's
* aggressor skew of 0 ps) over 224 UI, the lane run's length when this deck was made, so the bits,
* edges and t0 are the lane's. tests/test_ctle_input_wander.py checks them against benches.lane.

* the lane's tt codes and slicer clock crossings (ck_i at 18.845 ps, ck_ib at 98.819 ps modulo 160 ps)
.param pole=0 mix=3 clock_i_delay=11.345p clock_ib_delay=91.319p
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* supply and bias
vsupply vdd 0 {vdd}
iiref 0 iref 20u
.nodeset v(iref)=0.33
xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen

* transmitters, 50 ohm a side, zero differential until t0
vtx_vp tx_vp 0 pwl(0.000000e+00 0.35000 6.233333e-10 0.35000 6.566667e-10 -0.05000 1.103333e-09
+ -0.05000 1.136667e-09 0.75000 1.183333e-09 0.75000 1.216667e-09 -0.05000 1.583333e-09 -0.05000
+ 1.616667e-09 0.75000 1.743333e-09 0.75000 1.776667e-09 -0.05000 2.063333e-09 -0.05000 2.096667e-09
+ 0.75000 2.143333e-09 0.75000 2.176667e-09 -0.05000 2.223333e-09 -0.05000 2.256667e-09 0.75000
+ 2.303333e-09 0.75000 2.336667e-09 -0.05000 2.543333e-09 -0.05000 2.576667e-09 0.75000 2.863333e-09
+ 0.75000 2.896667e-09 -0.05000 3.023333e-09 -0.05000 3.056667e-09 0.75000 3.103333e-09 0.75000
+ 3.136667e-09 -0.05000 3.343333e-09 -0.05000 3.376667e-09 0.75000 3.423333e-09 0.75000 3.456667e-09
+ -0.05000 3.503333e-09 -0.05000 3.536667e-09 0.75000 3.663333e-09 0.75000 3.696667e-09 -0.05000
+ 3.823333e-09 -0.05000 3.856667e-09 0.75000 4.063333e-09 0.75000 4.096667e-09 -0.05000 4.143333e-09
+ -0.05000 4.176667e-09 0.75000 4.223333e-09 0.75000 4.256667e-09 -0.05000 4.303333e-09 -0.05000
+ 4.336667e-09 0.75000 4.383333e-09 0.75000 4.416667e-09 -0.05000 4.543333e-09 -0.05000 4.576667e-09
+ 0.75000 4.943333e-09 0.75000 4.976667e-09 -0.05000 5.023333e-09 -0.05000 5.056667e-09 0.75000
+ 5.103333e-09 0.75000 5.136667e-09 -0.05000 5.423333e-09 -0.05000 5.456667e-09 0.75000 5.663333e-09
+ 0.75000 5.696667e-09 -0.05000 5.903333e-09 -0.05000 5.936667e-09 0.75000 5.983333e-09 0.75000
+ 6.016667e-09 -0.05000 6.143333e-09 -0.05000 6.176667e-09 0.75000 6.223333e-09 0.75000 6.256667e-09
+ -0.05000 6.383333e-09 -0.05000 6.416667e-09 0.75000 6.543333e-09 0.75000 6.576667e-09 -0.05000
+ 6.623333e-09 -0.05000 6.656667e-09 0.75000 6.783333e-09 0.75000 6.816667e-09 -0.05000 6.863333e-09
+ -0.05000 6.896667e-09 0.75000 6.943333e-09 0.75000 6.976667e-09 -0.05000 7.023333e-09 -0.05000
+ 7.056667e-09 0.75000 7.183333e-09 0.75000 7.216667e-09 -0.05000 7.263333e-09 -0.05000 7.296667e-09
+ 0.75000 7.583333e-09 0.75000 7.616667e-09 -0.05000 7.663333e-09 -0.05000 7.696667e-09 0.75000
+ 7.823333e-09 0.75000 7.856667e-09 -0.05000 8.063333e-09 -0.05000 8.096667e-09 0.75000 8.223333e-09
+ 0.75000 8.256667e-09 -0.05000 8.303333e-09 -0.05000 8.336667e-09 0.75000 8.383333e-09 0.75000
+ 8.416667e-09 -0.05000 8.543333e-09 -0.05000 8.576667e-09 0.75000 8.623333e-09 0.75000 8.656667e-09
+ -0.05000 8.703333e-09 -0.05000 8.736667e-09 0.75000 8.943333e-09 0.75000 8.976667e-09 -0.05000
+ 9.023333e-09 -0.05000 9.056667e-09 0.75000 9.263333e-09 0.75000 9.296667e-09 -0.05000 9.423333e-09
+ -0.05000 9.456667e-09 0.75000 9.583333e-09 0.75000 9.616667e-09 -0.05000 9.743333e-09 -0.05000
+ 9.776667e-09 0.75000 9.823333e-09 0.75000 9.856667e-09 -0.05000 9.903333e-09 -0.05000 9.936667e-09
+ 0.75000 9.983333e-09 0.75000 1.001667e-08 -0.05000 1.006333e-08 -0.05000 1.009667e-08 0.75000
+ 1.014333e-08 0.75000 1.017667e-08 -0.05000 1.022333e-08 -0.05000 1.025667e-08 0.75000 1.078333e-08
+ 0.75000 1.081667e-08 -0.05000 1.126333e-08 -0.05000 1.129667e-08 0.75000 1.134333e-08 0.75000
+ 1.137667e-08 -0.05000 1.174333e-08 -0.05000 1.177667e-08 0.75000 1.190333e-08 0.75000 1.193667e-08
+ -0.05000 1.222333e-08 -0.05000 1.225667e-08 0.75000 1.230333e-08 0.75000 1.233667e-08 -0.05000
+ 1.238333e-08 -0.05000 1.241667e-08 0.75000 1.246333e-08 0.75000 1.249667e-08 -0.05000 1.270333e-08
+ -0.05000 1.273667e-08 0.75000 1.302333e-08 0.75000 1.305667e-08 -0.05000 1.318333e-08 -0.05000
+ 1.321667e-08 0.75000 1.326333e-08 0.75000 1.329667e-08 -0.05000 1.350333e-08 -0.05000 1.353667e-08
+ 0.75000 1.358333e-08 0.75000 1.361667e-08 -0.05000 1.366333e-08 -0.05000 1.369667e-08 0.75000
+ 1.382333e-08 0.75000 1.385667e-08 -0.05000 1.398333e-08 -0.05000 1.401667e-08 0.75000 1.422333e-08
+ 0.75000 1.425667e-08 -0.05000 1.430333e-08 -0.05000 1.433667e-08 0.75000 1.438333e-08 0.75000
+ 1.441667e-08 -0.05000 1.446333e-08 -0.05000 1.449667e-08 0.75000 1.454333e-08 0.75000 1.457667e-08
+ -0.05000 1.470333e-08 -0.05000 1.473667e-08 0.75000 1.510333e-08 0.75000 1.513667e-08 -0.05000
+ 1.518333e-08 -0.05000 1.521667e-08 0.75000 1.526333e-08 0.75000 1.529667e-08 -0.05000 1.558333e-08
+ -0.05000 1.561667e-08 0.75000 1.582333e-08 0.75000 1.585667e-08 -0.05000 1.606333e-08 -0.05000
+ 1.609667e-08 0.75000 1.614333e-08 0.75000 1.617667e-08 -0.05000 1.630333e-08 -0.05000 1.633667e-08
+ 0.75000 1.638333e-08 0.75000 1.641667e-08 -0.05000 1.654333e-08 -0.05000 1.657667e-08 0.75000
+ 1.670333e-08 0.75000 1.673667e-08 -0.05000 1.678333e-08 -0.05000 1.681667e-08 0.75000 1.694333e-08
+ 0.75000 1.697667e-08 -0.05000 1.702333e-08 -0.05000 1.705667e-08 0.75000 1.710333e-08 0.75000
+ 1.713667e-08 -0.05000 1.718333e-08 -0.05000 1.721667e-08 0.75000 1.734333e-08 0.75000 1.737667e-08
+ -0.05000 1.742333e-08 -0.05000 1.745667e-08 0.75000 1.774333e-08 0.75000 1.777667e-08 -0.05000
+ 1.782333e-08 -0.05000 1.785667e-08 0.75000 3.584000e-08 0.75000)
rtx_vp tx_vp ch_vp 50
vtx_ap tx_ap 0 pwl(0.000000e+00 0.35000 6.233333e-10 0.35000 6.566667e-10 -0.05000 1.023333e-09
+ -0.05000 1.056667e-09 0.75000 1.343333e-09 0.75000 1.376667e-09 -0.05000 1.423333e-09 -0.05000
+ 1.456667e-09 0.75000 1.823333e-09 0.75000 1.856667e-09 -0.05000 2.063333e-09 -0.05000 2.096667e-09
+ 0.75000 2.143333e-09 0.75000 2.176667e-09 -0.05000 2.223333e-09 -0.05000 2.256667e-09 0.75000
+ 2.463333e-09 0.75000 2.496667e-09 -0.05000 2.623333e-09 -0.05000 2.656667e-09 0.75000 2.783333e-09
+ 0.75000 2.816667e-09 -0.05000 2.943333e-09 -0.05000 2.976667e-09 0.75000 3.023333e-09 0.75000
+ 3.056667e-09 -0.05000 3.423333e-09 -0.05000 3.456667e-09 0.75000 3.503333e-09 0.75000 3.536667e-09
+ -0.05000 3.663333e-09 -0.05000 3.696667e-09 0.75000 3.743333e-09 0.75000 3.776667e-09 -0.05000
+ 3.823333e-09 -0.05000 3.856667e-09 0.75000 3.903333e-09 0.75000 3.936667e-09 -0.05000 4.063333e-09
+ -0.05000 4.096667e-09 0.75000 4.303333e-09 0.75000 4.336667e-09 -0.05000 4.383333e-09 -0.05000
+ 4.416667e-09 0.75000 4.543333e-09 0.75000 4.576667e-09 -0.05000 4.623333e-09 -0.05000 4.656667e-09
+ 0.75000 4.703333e-09 0.75000 4.736667e-09 -0.05000 4.943333e-09 -0.05000 4.976667e-09 0.75000
+ 5.263333e-09 0.75000 5.296667e-09 -0.05000 5.423333e-09 -0.05000 5.456667e-09 0.75000 5.823333e-09
+ 0.75000 5.856667e-09 -0.05000 5.983333e-09 -0.05000 6.016667e-09 0.75000 6.143333e-09 0.75000
+ 6.176667e-09 -0.05000 6.223333e-09 -0.05000 6.256667e-09 0.75000 6.383333e-09 0.75000 6.416667e-09
+ -0.05000 6.623333e-09 -0.05000 6.656667e-09 0.75000 6.703333e-09 0.75000 6.736667e-09 -0.05000
+ 6.783333e-09 -0.05000 6.816667e-09 0.75000 6.863333e-09 0.75000 6.896667e-09 -0.05000 6.943333e-09
+ -0.05000 6.976667e-09 0.75000 7.023333e-09 0.75000 7.056667e-09 -0.05000 7.183333e-09 -0.05000
+ 7.216667e-09 0.75000 7.263333e-09 0.75000 7.296667e-09 -0.05000 7.503333e-09 -0.05000 7.536667e-09
+ 0.75000 7.743333e-09 0.75000 7.776667e-09 -0.05000 7.983333e-09 -0.05000 8.016667e-09 0.75000
+ 8.143333e-09 0.75000 8.176667e-09 -0.05000 8.223333e-09 -0.05000 8.256667e-09 0.75000 8.383333e-09
+ 0.75000 8.416667e-09 -0.05000 8.463333e-09 -0.05000 8.496667e-09 0.75000 8.543333e-09 0.75000
+ 8.576667e-09 -0.05000 8.623333e-09 -0.05000 8.656667e-09 0.75000 8.703333e-09 0.75000 8.736667e-09
+ -0.05000 8.783333e-09 -0.05000 8.816667e-09 0.75000 9.023333e-09 0.75000 9.056667e-09 -0.05000
+ 9.263333e-09 -0.05000 9.296667e-09 0.75000 9.343333e-09 0.75000 9.376667e-09 -0.05000 9.503333e-09
+ -0.05000 9.536667e-09 0.75000 9.663333e-09 0.75000 9.696667e-09 -0.05000 9.903333e-09 -0.05000
+ 9.936667e-09 0.75000 9.983333e-09 0.75000 1.001667e-08 -0.05000 1.022333e-08 -0.05000 1.025667e-08
+ 0.75000 1.030333e-08 0.75000 1.033667e-08 -0.05000 1.094333e-08 -0.05000 1.097667e-08 0.75000
+ 1.102333e-08 0.75000 1.105667e-08 -0.05000 1.134333e-08 -0.05000 1.137667e-08 0.75000 1.142333e-08
+ 0.75000 1.145667e-08 -0.05000 1.166333e-08 -0.05000 1.169667e-08 0.75000 1.182333e-08 0.75000
+ 1.185667e-08 -0.05000 1.214333e-08 -0.05000 1.217667e-08 0.75000 1.222333e-08 0.75000 1.225667e-08
+ -0.05000 1.238333e-08 -0.05000 1.241667e-08 0.75000 1.262333e-08 0.75000 1.265667e-08 -0.05000
+ 1.278333e-08 -0.05000 1.281667e-08 0.75000 1.286333e-08 0.75000 1.289667e-08 -0.05000 1.294333e-08
+ -0.05000 1.297667e-08 0.75000 1.302333e-08 0.75000 1.305667e-08 -0.05000 1.310333e-08 -0.05000
+ 1.313667e-08 0.75000 1.318333e-08 0.75000 1.321667e-08 -0.05000 1.326333e-08 -0.05000 1.329667e-08
+ 0.75000 1.342333e-08 0.75000 1.345667e-08 -0.05000 1.374333e-08 -0.05000 1.377667e-08 0.75000
+ 1.390333e-08 0.75000 1.393667e-08 -0.05000 1.398333e-08 -0.05000 1.401667e-08 0.75000 1.430333e-08
+ 0.75000 1.433667e-08 -0.05000 1.438333e-08 -0.05000 1.441667e-08 0.75000 1.446333e-08 0.75000
+ 1.449667e-08 -0.05000 1.462333e-08 -0.05000 1.465667e-08 0.75000 1.478333e-08 0.75000 1.481667e-08
+ -0.05000 1.486333e-08 -0.05000 1.489667e-08 0.75000 1.510333e-08 0.75000 1.513667e-08 -0.05000
+ 1.526333e-08 -0.05000 1.529667e-08 0.75000 1.534333e-08 0.75000 1.537667e-08 -0.05000 1.558333e-08
+ -0.05000 1.561667e-08 0.75000 1.566333e-08 0.75000 1.569667e-08 -0.05000 1.574333e-08 -0.05000
+ 1.577667e-08 0.75000 1.582333e-08 0.75000 1.585667e-08 -0.05000 1.614333e-08 -0.05000 1.617667e-08
+ 0.75000 1.622333e-08 0.75000 1.625667e-08 -0.05000 1.630333e-08 -0.05000 1.633667e-08 0.75000
+ 1.638333e-08 0.75000 1.641667e-08 -0.05000 1.646333e-08 -0.05000 1.649667e-08 0.75000 1.662333e-08
+ 0.75000 1.665667e-08 -0.05000 1.670333e-08 -0.05000 1.673667e-08 0.75000 1.678333e-08 0.75000
+ 1.681667e-08 -0.05000 1.694333e-08 -0.05000 1.697667e-08 0.75000 1.742333e-08 0.75000 1.745667e-08
+ -0.05000 1.750333e-08 -0.05000 1.753667e-08 0.75000 1.766333e-08 0.75000 1.769667e-08 -0.05000
+ 1.782333e-08 -0.05000 1.785667e-08 0.75000 1.790333e-08 0.75000 1.793667e-08 -0.05000 3.592000e-08
+ -0.05000)
rtx_ap tx_ap ch_ap 50
vtx_vn tx_vn 0 pwl(0.000000e+00 0.35000 6.233333e-10 0.35000 6.566667e-10 0.75000 1.103333e-09
+ 0.75000 1.136667e-09 -0.05000 1.183333e-09 -0.05000 1.216667e-09 0.75000 1.583333e-09 0.75000
+ 1.616667e-09 -0.05000 1.743333e-09 -0.05000 1.776667e-09 0.75000 2.063333e-09 0.75000 2.096667e-09
+ -0.05000 2.143333e-09 -0.05000 2.176667e-09 0.75000 2.223333e-09 0.75000 2.256667e-09 -0.05000
+ 2.303333e-09 -0.05000 2.336667e-09 0.75000 2.543333e-09 0.75000 2.576667e-09 -0.05000 2.863333e-09
+ -0.05000 2.896667e-09 0.75000 3.023333e-09 0.75000 3.056667e-09 -0.05000 3.103333e-09 -0.05000
+ 3.136667e-09 0.75000 3.343333e-09 0.75000 3.376667e-09 -0.05000 3.423333e-09 -0.05000 3.456667e-09
+ 0.75000 3.503333e-09 0.75000 3.536667e-09 -0.05000 3.663333e-09 -0.05000 3.696667e-09 0.75000
+ 3.823333e-09 0.75000 3.856667e-09 -0.05000 4.063333e-09 -0.05000 4.096667e-09 0.75000 4.143333e-09
+ 0.75000 4.176667e-09 -0.05000 4.223333e-09 -0.05000 4.256667e-09 0.75000 4.303333e-09 0.75000
+ 4.336667e-09 -0.05000 4.383333e-09 -0.05000 4.416667e-09 0.75000 4.543333e-09 0.75000 4.576667e-09
+ -0.05000 4.943333e-09 -0.05000 4.976667e-09 0.75000 5.023333e-09 0.75000 5.056667e-09 -0.05000
+ 5.103333e-09 -0.05000 5.136667e-09 0.75000 5.423333e-09 0.75000 5.456667e-09 -0.05000 5.663333e-09
+ -0.05000 5.696667e-09 0.75000 5.903333e-09 0.75000 5.936667e-09 -0.05000 5.983333e-09 -0.05000
+ 6.016667e-09 0.75000 6.143333e-09 0.75000 6.176667e-09 -0.05000 6.223333e-09 -0.05000 6.256667e-09
+ 0.75000 6.383333e-09 0.75000 6.416667e-09 -0.05000 6.543333e-09 -0.05000 6.576667e-09 0.75000
+ 6.623333e-09 0.75000 6.656667e-09 -0.05000 6.783333e-09 -0.05000 6.816667e-09 0.75000 6.863333e-09
+ 0.75000 6.896667e-09 -0.05000 6.943333e-09 -0.05000 6.976667e-09 0.75000 7.023333e-09 0.75000
+ 7.056667e-09 -0.05000 7.183333e-09 -0.05000 7.216667e-09 0.75000 7.263333e-09 0.75000 7.296667e-09
+ -0.05000 7.583333e-09 -0.05000 7.616667e-09 0.75000 7.663333e-09 0.75000 7.696667e-09 -0.05000
+ 7.823333e-09 -0.05000 7.856667e-09 0.75000 8.063333e-09 0.75000 8.096667e-09 -0.05000 8.223333e-09
+ -0.05000 8.256667e-09 0.75000 8.303333e-09 0.75000 8.336667e-09 -0.05000 8.383333e-09 -0.05000
+ 8.416667e-09 0.75000 8.543333e-09 0.75000 8.576667e-09 -0.05000 8.623333e-09 -0.05000 8.656667e-09
+ 0.75000 8.703333e-09 0.75000 8.736667e-09 -0.05000 8.943333e-09 -0.05000 8.976667e-09 0.75000
+ 9.023333e-09 0.75000 9.056667e-09 -0.05000 9.263333e-09 -0.05000 9.296667e-09 0.75000 9.423333e-09
+ 0.75000 9.456667e-09 -0.05000 9.583333e-09 -0.05000 9.616667e-09 0.75000 9.743333e-09 0.75000
+ 9.776667e-09 -0.05000 9.823333e-09 -0.05000 9.856667e-09 0.75000 9.903333e-09 0.75000 9.936667e-09
+ -0.05000 9.983333e-09 -0.05000 1.001667e-08 0.75000 1.006333e-08 0.75000 1.009667e-08 -0.05000
+ 1.014333e-08 -0.05000 1.017667e-08 0.75000 1.022333e-08 0.75000 1.025667e-08 -0.05000 1.078333e-08
+ -0.05000 1.081667e-08 0.75000 1.126333e-08 0.75000 1.129667e-08 -0.05000 1.134333e-08 -0.05000
+ 1.137667e-08 0.75000 1.174333e-08 0.75000 1.177667e-08 -0.05000 1.190333e-08 -0.05000 1.193667e-08
+ 0.75000 1.222333e-08 0.75000 1.225667e-08 -0.05000 1.230333e-08 -0.05000 1.233667e-08 0.75000
+ 1.238333e-08 0.75000 1.241667e-08 -0.05000 1.246333e-08 -0.05000 1.249667e-08 0.75000 1.270333e-08
+ 0.75000 1.273667e-08 -0.05000 1.302333e-08 -0.05000 1.305667e-08 0.75000 1.318333e-08 0.75000
+ 1.321667e-08 -0.05000 1.326333e-08 -0.05000 1.329667e-08 0.75000 1.350333e-08 0.75000 1.353667e-08
+ -0.05000 1.358333e-08 -0.05000 1.361667e-08 0.75000 1.366333e-08 0.75000 1.369667e-08 -0.05000
+ 1.382333e-08 -0.05000 1.385667e-08 0.75000 1.398333e-08 0.75000 1.401667e-08 -0.05000 1.422333e-08
+ -0.05000 1.425667e-08 0.75000 1.430333e-08 0.75000 1.433667e-08 -0.05000 1.438333e-08 -0.05000
+ 1.441667e-08 0.75000 1.446333e-08 0.75000 1.449667e-08 -0.05000 1.454333e-08 -0.05000 1.457667e-08
+ 0.75000 1.470333e-08 0.75000 1.473667e-08 -0.05000 1.510333e-08 -0.05000 1.513667e-08 0.75000
+ 1.518333e-08 0.75000 1.521667e-08 -0.05000 1.526333e-08 -0.05000 1.529667e-08 0.75000 1.558333e-08
+ 0.75000 1.561667e-08 -0.05000 1.582333e-08 -0.05000 1.585667e-08 0.75000 1.606333e-08 0.75000
+ 1.609667e-08 -0.05000 1.614333e-08 -0.05000 1.617667e-08 0.75000 1.630333e-08 0.75000 1.633667e-08
+ -0.05000 1.638333e-08 -0.05000 1.641667e-08 0.75000 1.654333e-08 0.75000 1.657667e-08 -0.05000
+ 1.670333e-08 -0.05000 1.673667e-08 0.75000 1.678333e-08 0.75000 1.681667e-08 -0.05000 1.694333e-08
+ -0.05000 1.697667e-08 0.75000 1.702333e-08 0.75000 1.705667e-08 -0.05000 1.710333e-08 -0.05000
+ 1.713667e-08 0.75000 1.718333e-08 0.75000 1.721667e-08 -0.05000 1.734333e-08 -0.05000 1.737667e-08
+ 0.75000 1.742333e-08 0.75000 1.745667e-08 -0.05000 1.774333e-08 -0.05000 1.777667e-08 0.75000
+ 1.782333e-08 0.75000 1.785667e-08 -0.05000 3.584000e-08 -0.05000)
rtx_vn tx_vn ch_vn 50
vtx_an tx_an 0 pwl(0.000000e+00 0.35000 6.233333e-10 0.35000 6.566667e-10 0.75000 1.023333e-09
+ 0.75000 1.056667e-09 -0.05000 1.343333e-09 -0.05000 1.376667e-09 0.75000 1.423333e-09 0.75000
+ 1.456667e-09 -0.05000 1.823333e-09 -0.05000 1.856667e-09 0.75000 2.063333e-09 0.75000 2.096667e-09
+ -0.05000 2.143333e-09 -0.05000 2.176667e-09 0.75000 2.223333e-09 0.75000 2.256667e-09 -0.05000
+ 2.463333e-09 -0.05000 2.496667e-09 0.75000 2.623333e-09 0.75000 2.656667e-09 -0.05000 2.783333e-09
+ -0.05000 2.816667e-09 0.75000 2.943333e-09 0.75000 2.976667e-09 -0.05000 3.023333e-09 -0.05000
+ 3.056667e-09 0.75000 3.423333e-09 0.75000 3.456667e-09 -0.05000 3.503333e-09 -0.05000 3.536667e-09
+ 0.75000 3.663333e-09 0.75000 3.696667e-09 -0.05000 3.743333e-09 -0.05000 3.776667e-09 0.75000
+ 3.823333e-09 0.75000 3.856667e-09 -0.05000 3.903333e-09 -0.05000 3.936667e-09 0.75000 4.063333e-09
+ 0.75000 4.096667e-09 -0.05000 4.303333e-09 -0.05000 4.336667e-09 0.75000 4.383333e-09 0.75000
+ 4.416667e-09 -0.05000 4.543333e-09 -0.05000 4.576667e-09 0.75000 4.623333e-09 0.75000 4.656667e-09
+ -0.05000 4.703333e-09 -0.05000 4.736667e-09 0.75000 4.943333e-09 0.75000 4.976667e-09 -0.05000
+ 5.263333e-09 -0.05000 5.296667e-09 0.75000 5.423333e-09 0.75000 5.456667e-09 -0.05000 5.823333e-09
+ -0.05000 5.856667e-09 0.75000 5.983333e-09 0.75000 6.016667e-09 -0.05000 6.143333e-09 -0.05000
+ 6.176667e-09 0.75000 6.223333e-09 0.75000 6.256667e-09 -0.05000 6.383333e-09 -0.05000 6.416667e-09
+ 0.75000 6.623333e-09 0.75000 6.656667e-09 -0.05000 6.703333e-09 -0.05000 6.736667e-09 0.75000
+ 6.783333e-09 0.75000 6.816667e-09 -0.05000 6.863333e-09 -0.05000 6.896667e-09 0.75000 6.943333e-09
+ 0.75000 6.976667e-09 -0.05000 7.023333e-09 -0.05000 7.056667e-09 0.75000 7.183333e-09 0.75000
+ 7.216667e-09 -0.05000 7.263333e-09 -0.05000 7.296667e-09 0.75000 7.503333e-09 0.75000 7.536667e-09
+ -0.05000 7.743333e-09 -0.05000 7.776667e-09 0.75000 7.983333e-09 0.75000 8.016667e-09 -0.05000
+ 8.143333e-09 -0.05000 8.176667e-09 0.75000 8.223333e-09 0.75000 8.256667e-09 -0.05000 8.383333e-09
+ -0.05000 8.416667e-09 0.75000 8.463333e-09 0.75000 8.496667e-09 -0.05000 8.543333e-09 -0.05000
+ 8.576667e-09 0.75000 8.623333e-09 0.75000 8.656667e-09 -0.05000 8.703333e-09 -0.05000 8.736667e-09
+ 0.75000 8.783333e-09 0.75000 8.816667e-09 -0.05000 9.023333e-09 -0.05000 9.056667e-09 0.75000
+ 9.263333e-09 0.75000 9.296667e-09 -0.05000 9.343333e-09 -0.05000 9.376667e-09 0.75000 9.503333e-09
+ 0.75000 9.536667e-09 -0.05000 9.663333e-09 -0.05000 9.696667e-09 0.75000 9.903333e-09 0.75000
+ 9.936667e-09 -0.05000 9.983333e-09 -0.05000 1.001667e-08 0.75000 1.022333e-08 0.75000 1.025667e-08
+ -0.05000 1.030333e-08 -0.05000 1.033667e-08 0.75000 1.094333e-08 0.75000 1.097667e-08 -0.05000
+ 1.102333e-08 -0.05000 1.105667e-08 0.75000 1.134333e-08 0.75000 1.137667e-08 -0.05000 1.142333e-08
+ -0.05000 1.145667e-08 0.75000 1.166333e-08 0.75000 1.169667e-08 -0.05000 1.182333e-08 -0.05000
+ 1.185667e-08 0.75000 1.214333e-08 0.75000 1.217667e-08 -0.05000 1.222333e-08 -0.05000 1.225667e-08
+ 0.75000 1.238333e-08 0.75000 1.241667e-08 -0.05000 1.262333e-08 -0.05000 1.265667e-08 0.75000
+ 1.278333e-08 0.75000 1.281667e-08 -0.05000 1.286333e-08 -0.05000 1.289667e-08 0.75000 1.294333e-08
+ 0.75000 1.297667e-08 -0.05000 1.302333e-08 -0.05000 1.305667e-08 0.75000 1.310333e-08 0.75000
+ 1.313667e-08 -0.05000 1.318333e-08 -0.05000 1.321667e-08 0.75000 1.326333e-08 0.75000 1.329667e-08
+ -0.05000 1.342333e-08 -0.05000 1.345667e-08 0.75000 1.374333e-08 0.75000 1.377667e-08 -0.05000
+ 1.390333e-08 -0.05000 1.393667e-08 0.75000 1.398333e-08 0.75000 1.401667e-08 -0.05000 1.430333e-08
+ -0.05000 1.433667e-08 0.75000 1.438333e-08 0.75000 1.441667e-08 -0.05000 1.446333e-08 -0.05000
+ 1.449667e-08 0.75000 1.462333e-08 0.75000 1.465667e-08 -0.05000 1.478333e-08 -0.05000 1.481667e-08
+ 0.75000 1.486333e-08 0.75000 1.489667e-08 -0.05000 1.510333e-08 -0.05000 1.513667e-08 0.75000
+ 1.526333e-08 0.75000 1.529667e-08 -0.05000 1.534333e-08 -0.05000 1.537667e-08 0.75000 1.558333e-08
+ 0.75000 1.561667e-08 -0.05000 1.566333e-08 -0.05000 1.569667e-08 0.75000 1.574333e-08 0.75000
+ 1.577667e-08 -0.05000 1.582333e-08 -0.05000 1.585667e-08 0.75000 1.614333e-08 0.75000 1.617667e-08
+ -0.05000 1.622333e-08 -0.05000 1.625667e-08 0.75000 1.630333e-08 0.75000 1.633667e-08 -0.05000
+ 1.638333e-08 -0.05000 1.641667e-08 0.75000 1.646333e-08 0.75000 1.649667e-08 -0.05000 1.662333e-08
+ -0.05000 1.665667e-08 0.75000 1.670333e-08 0.75000 1.673667e-08 -0.05000 1.678333e-08 -0.05000
+ 1.681667e-08 0.75000 1.694333e-08 0.75000 1.697667e-08 -0.05000 1.742333e-08 -0.05000 1.745667e-08
+ 0.75000 1.750333e-08 0.75000 1.753667e-08 -0.05000 1.766333e-08 -0.05000 1.769667e-08 0.75000
+ 1.782333e-08 0.75000 1.785667e-08 -0.05000 1.790333e-08 -0.05000 1.793667e-08 0.75000 3.592000e-08
+ 0.75000)
rtx_an tx_an ch_an 50
xchannel ch_vp ch_vn ch_ap ch_an rxp rxn far_ap far_an channel
rfar_ap far_ap 0 50
rfar_an far_an 0 50
.include $ROOT/build/channel/channel.sp

* pads and CTLE, the leaves of netlist/ctle.sp placed here so that cin is reachable
xterm rxp rxn 0 rx_term
xinput rxp rxn cinp cinn vcm_in cal_en vdd 0 ctle_input
xhpf cinp cinn hpp hpn vcm_sum pole0 pole1 vdd 0 ctle_hpf
xbuffer cinp cinn bfp bfn vbn vdd 0 ctle_buffer
xsummer hpp hpn bfp bfn ctlep ctlen mix0 mix1 mix2 vbn vdd 0 ctle_summer
cwire_cinp cinp 0 {0.15f*wire_scale*cap_scale}
cwire_cinn cinn 0 {0.15f*wire_scale*cap_scale}
cwire_hpp hpp 0 {0.15f*wire_scale*cap_scale}
cwire_hpn hpn 0 {0.15f*wire_scale*cap_scale}
cwire_bfp bfp 0 {0.15f*wire_scale*cap_scale}
cwire_bfn bfn 0 {0.15f*wire_scale*cap_scale}
cwire_vcm_in vcm_in 0 {0.15f*wire_scale*cap_scale}

* nominal load for the two DFE summers' main pairs
cload_p ctlep 0 20f
cload_n ctlen 0 20f

* pad to cin resistors of attempt 3, open unless the control block sets them
rdirect_p rxp cinp 1e15
rdirect_n rxn cinn 1e15

* codes
vcal cal_en 0 0
vpole0 pole0 0 {vdd*code_bit(pole, 1)}
vpole1 pole1 0 {vdd*code_bit(pole, 2)}
vmix0 mix0 0 {vdd*code_bit(mix, 1)}
vmix1 mix1 0 {vdd*code_bit(mix, 2)}
vmix2 mix2 0 {vdd*code_bit(mix, 4)}

* ideal slicer clocks for sampling cin, 15 ps edges
vclock_i clock_i 0 pulse(0 {vdd} {clock_i_delay} 15p 15p 65p 160p)
vclock_ib clock_ib 0 pulse(0 {vdd} {clock_ib_delay} 15p 15p 65p 160p)

.control
set wr_singlescale
set wr_vecnames
save v(clock_i) v(clock_ib) v(cinp) v(cinn) v(vcm_in)
let r_built = @r.xinput.r1[resistance]
let c_series = @c.xinput.c1[capacitance]
let c_shunt = @c.xinput.c3[capacitance]

* Attempt 3 sets R(pad to cin) = 1.87 R(bias), the shunt's 149.5 fF (the 45.9 ns corner less
* the 80 fF series C) over 80 fF, so that the resistive and capacitive dividers match.
let direct_ratio = 1.87

* case names: built, attempt 1 (twice C), attempt 2 (four times R), attempt 3 (direct path)
let case = 0
while case < 4
  if case = 1
    let value = 2*c_series
    alter c.xinput.c1 = $&value
    alter c.xinput.c2 = $&value
    let value = 2*c_shunt
    alter c.xinput.c3 = $&value
    alter c.xinput.c4 = $&value
  end
  if case = 2
    let value = c_series
    alter c.xinput.c1 = $&value
    alter c.xinput.c2 = $&value
    let value = c_shunt
    alter c.xinput.c3 = $&value
    alter c.xinput.c4 = $&value
    let value = 4*r_built
    alter r.xinput.r1 = $&value
    alter r.xinput.r2 = $&value
  end
  if case = 3
    let value = r_built
    alter r.xinput.r1 = $&value
    alter r.xinput.r2 = $&value
    let value = direct_ratio*r_built
    alter rdirect_p = $&value
    alter rdirect_n = $&value
  end
  tran 1p 17.92n 0 2p
  let ck_i = v(clock_i)
  let ck_ib = v(clock_ib)
  let cin = v(cinp) - v(cinn)
  let cin_cm_error = (v(cinp) + v(cinn))/2 - v(vcm_in)
  wrdata wander_case$&case ck_i ck_ib cin cin_cm_error
  let case = case + 1
end
.endc
.end
