.subckt feedback_follower sense fb_drive vsw gnd

* ac coupled from q1's collector
xcfb1 sense b3 cap_cmim w=36u l=36u

* own bias, a diode in the lower leg so that the emitter follows vcc - vbe
xrtop vsw b3 gnd rppd w=1u l=14u
xrbot b3 d3 gnd rppd w=1u l=22u
xqdiode d3 d3 gnd gnd npn13G2 Nx=1

* follower near 2.7 mA at tt, emitter high enough for 1.3 V c-e at 1.98 V and 85 C
xq3 vsw b3 e3 gnd npn13G2 Nx=8
xrsink e3 gnd gnd rppd w=10u l=7.5u

* into the secondary
* two 80 x 40 um plates, since one mim device may not exceed 5625 um2 (MIM.g)
xcfb2_1 e3 fb_drive cap_cmim w=80u l=40u
xcfb2_2 e3 fb_drive cap_cmim w=80u l=40u
.ends feedback_follower
