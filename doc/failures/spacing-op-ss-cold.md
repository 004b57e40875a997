# Operating point of the spacing deck fails at ss_cold

## What failed

The first cold run of the spacing bench at ss_cold (band staircase at VREFSR, line, restorers, samplers, interpolator, PFD and pump) stopped with "Transient op failed, timestep too small", after dynamic and true gmin stepping and source stepping had all failed. The same deck converged at tt.

## Cause

With PDEN low the PFD holds its flops in reset, and several of their internal nodes are then driven by no on device. At -40 °C the leakage of the off devices is too small to define them, and the matrix of the operating point is close to singular. A deck without the PFD converged at ss_cold, and a guess for the pump and bias nodes alone did not help.

## Fix

The spacing decks carry `.options rshunt=1e9`, a 1 GΩ shunt from every node to ground, and the operating point then converges through source stepping. The shunt draws at most 0.7 nA a node, which holds a 0.15 fF node for 150 ns, far longer than a period. The circuits are unchanged.
