stand-in placed beside bench models
.include benches/lib/channel.sp
.include benches/lib/detector_logic.sp
xch a pad b af pad_rx bf channel
xfar af 0 aggressor_end
xwords ckd ck3 ck1g5 on phase en clk rst vdd 0 detector_logic
    f"xlogic ckd ck3 ck1g5 on phase en clk rst vdd 0 detector_logic",
Xupper ckd ck3 ck1g5 on phase en clk rst vdd 0 DETECTOR_LOGIC m=1
* xcomment is only a comment about detector_logic
