.subckt output_buffer tank rf_out vsw gnd

* ac coupled from the tank, base near vsw
xcbuf tank b6 cap_cmim w=36u l=36u
xrtop vsw b6 gnd rppd w=1u l=7.5u
xrbot b6 gnd gnd rppd w=1u l=153u

* follower at 8 mA
xq6 vsw b6 e6 gnd npn13G2 Nx=10
xrsink e6 gnd gnd rppd w=20u l=7.3u

* dc block and low-frequency termination, keeps |S22| below 0.95 at 0.1 GHz
* two 80 x 40 um plates, since one mim device may not exceed 5625 um2 (MIM.g)
xcout_1 e6 rf_out cap_cmim w=80u l=40u
xcout_2 e6 rf_out cap_cmim w=80u l=40u
xrterm rf_out gnd gnd rppd w=1u l=1.8u
.ends output_buffer
