.subckt bias_mirror iref en vcc vsw base gnd

* enable inverter
xinvp enb en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn enb en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header, 50 mV at 25 mA and ss_hot; open with en low so that no npn13G2 sees vcc across c-e
xheader vsw enb vcc vcc sg13_hv_pmos w=6000u l=0.4u ng=600 as=1020p ad=1020p ps=6204u pd=6204u
xcvsw vsw gnd cap_cmim w=80u l=80u

* iref sunk to ground with en low
xiref_off iref enb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=1.9p ad=1.7p ps=12.8u pd=10.68u

* reference at q1's density, vce held near 1 V by the level shift
xrshift iref cref gnd rppd w=1u l=3.7u
xqref cref bref eref gnd npn13G2 Nx=10
* 24 times the primary's series loss, which q1's emitter also carries at dc
xreref eref gnd gnd rsil w=3u l=7.5u
xcref iref gnd cap_cmim w=36u l=36u

* beta helper
xqhelp vsw iref bb gnd npn13G2 Nx=1
xrpull bb gnd gnd rppd w=0.5u l=15u
xcbb bb gnd cap_cmim w=45u l=45u

* base resistors, 24:1 as the device count
xrbref bb bref gnd rppd w=1u l=156.8u
xrb bb base gnd rppd w=1u l=6.4u
.ends bias_mirror
