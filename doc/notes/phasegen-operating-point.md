# Phase generator bench: no operating point at ff

## Cause

With the kit DFFHQNx1 flops of the serializer load, ngspice found no operating point at ff. Dynamic and true gmin stepping and source stepping all failed, with singular-matrix warnings on internal nodes of the flops, and the transient op then stopped with "timestep too small". At tt the same deck converged after gmin stepping.

## Fix

Every transient of the bench starts with uic, at every corner. Nothing is measured before 1 ns, and the first detector decision comes after about 10 ns, when the filters have settled to well under a tenth of a trim step. All figures in phasegen-design.md come from runs that start this way.

The runs that failed were not recorded. The uic start is already in the phase generator bench of commit b6f48df, and this note came in with commit 12beb09.
