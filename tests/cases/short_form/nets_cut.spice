* ------------------------------------------------------------------------------
* nets_cut.spice
* Stand-in top with the PPF's Q outputs past transistors
* ------------------------------------------------------------------------------
.subckt bfsk_upconv tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw vss
X0 tone_p x_ppf_mid0 vss rppd l=40u w=0.5u
X1 tone_n x_ppf_mid1 vss rppd l=40u w=0.5u
X2 x_ppf_mid0 ppf_ip vss rppd l=40u w=0.5u
X3 x_ppf_mid1 ppf_in vss rppd l=40u w=0.5u
X4 x_ppf_mid0 mod_qp sg13_lv_nmos w=1u l=0.13u
X5 x_ppf_mid1 mod_qn sg13_lv_nmos w=10u l=10u
X6 mod_ip data ppf_ip vss sg13_lv_nmos w=2u l=0.13u
X7 mod_in data ppf_in vss sg13_lv_nmos w=2u l=0.13u
X8 mod_qp data ppf_qp vss sg13_lv_nmos w=2u l=0.13u
X9 mod_qn data ppf_qn vss sg13_lv_nmos w=2u l=0.13u
X10 out_p bias tail vss npn13G2 Nx=1
X11 vdd out_p vss rppd l=1.9u w=1u
C0 ppf_ip vss 1.2f
C1 net_6_16_11_12 x_ppf_mid0 1.4f
R0 tail vss 2k
.ends bfsk_upconv
