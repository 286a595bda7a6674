# divider

## Count lost at ff 70 C with the clock stopped

A run at ff, 70 C and DVDD 1.08 V (outside the sign-off corners) lost the count: three Q bits changed within 300 ns after the clock stopped. A floating low EVAL node leaks high through the off precharge pMOS while its stage's clock sits high. Weak keepers on EVAL and STATE (L of 2 um, then 0.8 um) kept the state but broke counting at 1.2 GHz through their load and fighting, so they were removed. A keeper enabled only while the clock is high is the likely fix. This is open.
