# Resistor array without dummies

The layout script asked the kit's Magic rppd generator for `dummy 1`, but the array came out with 451 strips, exactly the count of active segments. The IHP generator accepts the parameter and draws no dummy.

Fix: the script places one extra strip at each end of the array and ties both of its heads to VSS, so that LVS drops it as a shorted dummy. The array now has 453 strips.
