# tune_dac

## Operating point of the dac bench under a long-drawn string current

With the planted short tail resistor (tests/faults/tune_dac_tail_length.patch, R0 at a tenth of its length), the dac bench's operating point did not converge at ss_cold: gmin and source stepping failed on the bias block's resistor nodes, and the transient fallback stopped with 'timestep too small'. The fault check then saw errors instead of a failed dac_current row. The bench had no starting values, unlike the osc and system benches.

Fix: the bench sets .nodeset on the bias lines (0.8 V) and on the idle core's outputs (AVDD), as the osc bench does, and rshunt = 1e9. Under the fault it now converges at ss_cold and fails dac_current with 26.3 uA against 12 uA (signoff sim, ss_cold, schematic); unpatched it gives 7.8 uA at ss_cold, 7.7 uA at ss_hot and 9.5 uA at tt, every dac row met. The clean-clone CI run of the sign-off passed the fault item.
