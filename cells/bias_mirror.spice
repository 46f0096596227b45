.subckt bias_mirror iref en vcc vsw base enb gnd

* enable inverter
xinvp enb en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn enb en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header, 50 mV at 25 mA and ss_hot; open with en low so that no npn13G2 sees vcc across c-e
xheader vsw enb vcc vcc sg13_hv_pmos w=6000u l=0.4u ng=600 as=1020p ad=1020p ps=6204u pd=6204u
* two 80 x 40 um plates, since one mim device may not exceed 5625 um2 (MIM.g)
xcvsw_1 vsw gnd cap_cmim w=80u l=40u
xcvsw_2 vsw gnd cap_cmim w=80u l=40u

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

* base resistors from one rppd unit, 24 in series for the reference, so that the
* ratio holds through the contact resistance and the units match side by side
xrbref_01 bb rbref_01 gnd rppd w=1u l=6.4u
xrbref_02 rbref_01 rbref_02 gnd rppd w=1u l=6.4u
xrbref_03 rbref_02 rbref_03 gnd rppd w=1u l=6.4u
xrbref_04 rbref_03 rbref_04 gnd rppd w=1u l=6.4u
xrbref_05 rbref_04 rbref_05 gnd rppd w=1u l=6.4u
xrbref_06 rbref_05 rbref_06 gnd rppd w=1u l=6.4u
xrbref_07 rbref_06 rbref_07 gnd rppd w=1u l=6.4u
xrbref_08 rbref_07 rbref_08 gnd rppd w=1u l=6.4u
xrbref_09 rbref_08 rbref_09 gnd rppd w=1u l=6.4u
xrbref_10 rbref_09 rbref_10 gnd rppd w=1u l=6.4u
xrbref_11 rbref_10 rbref_11 gnd rppd w=1u l=6.4u
xrbref_12 rbref_11 rbref_12 gnd rppd w=1u l=6.4u
xrbref_13 rbref_12 rbref_13 gnd rppd w=1u l=6.4u
xrbref_14 rbref_13 rbref_14 gnd rppd w=1u l=6.4u
xrbref_15 rbref_14 rbref_15 gnd rppd w=1u l=6.4u
xrbref_16 rbref_15 rbref_16 gnd rppd w=1u l=6.4u
xrbref_17 rbref_16 rbref_17 gnd rppd w=1u l=6.4u
xrbref_18 rbref_17 rbref_18 gnd rppd w=1u l=6.4u
xrbref_19 rbref_18 rbref_19 gnd rppd w=1u l=6.4u
xrbref_20 rbref_19 rbref_20 gnd rppd w=1u l=6.4u
xrbref_21 rbref_20 rbref_21 gnd rppd w=1u l=6.4u
xrbref_22 rbref_21 rbref_22 gnd rppd w=1u l=6.4u
xrbref_23 rbref_22 rbref_23 gnd rppd w=1u l=6.4u
xrbref_24 rbref_23 bref gnd rppd w=1u l=6.4u
xrb bb base gnd rppd w=1u l=6.4u
.ends bias_mirror
