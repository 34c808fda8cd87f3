# vref leaking in test mode

**What failed.** The first vref drew 0.28 nA in test mode at fast_hot and 70 C, more than half of the budget shared by four blocks.

**Cause.** The test-mode clamp held the hv diode's gate low, but PMOS leakage lifted the cascode gate. The cascode then turned on, and the sg13_lv device conducts at zero gate-source voltage.

**Fix.** The clamp now holds the cascode gate node, so the cascode is off and the leakage is 13 pA.
