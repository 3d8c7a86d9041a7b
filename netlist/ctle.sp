* Two-path CTLE: input network, high-pass path, wideband buffer and summer

.subckt ctle padp padn ctlep ctlen vcm_in vcm_sum vbn cal_en pole0 pole1 mix0 mix1 mix2 vdd vss
xinput padp padn cinp cinn vcm_in cal_en vdd vss ctle_input
xhpf cinp cinn hpp hpn vcm_sum pole0 pole1 vdd vss ctle_hpf
xbuffer cinp cinn bfp bfn vbn vdd vss ctle_buffer
xsummer hpp hpn bfp bfn ctlep ctlen mix0 mix1 mix2 vbn vdd vss ctle_summer

* wire load
cwire_cinp cinp vss {0.15f*wire_scale*cap_scale}
cwire_cinn cinn vss {0.15f*wire_scale*cap_scale}
cwire_hpp hpp vss {0.15f*wire_scale*cap_scale}
cwire_hpn hpn vss {0.15f*wire_scale*cap_scale}
cwire_bfp bfp vss {0.15f*wire_scale*cap_scale}
cwire_bfn bfn vss {0.15f*wire_scale*cap_scale}
.ends ctle
