# Sweeps outside CI, each recorded under doc/

.PHONY: aux_sweep crossed

# IM3 against the auxiliary tail current at tt, and the design point at every corner
aux_sweep:
	tclsh scripts/aux_sweep.tcl

# each block's shortest bench at the crossed corners of sweeps/crossed.toml
crossed:
	tclsh scripts/crossed.tcl
