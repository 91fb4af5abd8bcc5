# Retime sweep read tap 0 low

In the first complete runs of the sweep deck (`benches/retime_tdc.sp`, typ and slow, schematic) every step after the wrap read 0 taps, while FREF_B to CKR was 3955 ps at typ and 4030 ps at slow, which should read about 123 and 90 taps. FREF was high for 1.5 CKV periods (3.75 ns), so when the first stage missed FREF_B and CKR came one period later, the falling edge had entered the line before CKR rose. The flops behind it read 0, and the reading, taken as the run of ones from tap 0, stopped at tap 0.

The staircase check did not catch it. It only looked for falls below the running maximum, and a reading of 0 after the wrap makes the phase jump up. We raised the FREF high time to 1.75 periods, which leaves FREF high until 0.3 ns after the latest CKR at slow and low about 0.5 ns before the next sampling edge, and the check now also limits the rise of each step to its 1 ps plus one tap. With the corrected deck the readings after the wrap are 125 taps at typ and 161 at fast, and none is 0 (see "Retime").
