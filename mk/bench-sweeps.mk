# Sweeps outside CI, each recorded under doc/

.PHONY: aux_sweep crossed scan

# IM3 against the auxiliary tail current at tt, and the design point at every corner
aux_sweep:
	tclsh scripts/aux_sweep.tcl

# each block's shortest bench at the crossed corners of sweeps/crossed.toml
crossed:
	tclsh scripts/crossed.tcl

# pole and signed Q of all 32 bank codes at one corner: make scan CORNER=ff_cold
CORNER ?= tt
scan:
	@mkdir -p build
	-signoff sim sweeps/scan.toml code_scan --corner $(CORNER) --out build/scan/$(CORNER) > build/scan_$(CORNER).txt 2>&1
	@log=build/scan/$(CORNER)/spec/code_scan/$(CORNER)/command.log; \
	{ echo; echo "## $(CORNER), $$(date -u +%Y-%m-%d), commit $(COMMIT)"; echo; \
	  if grep -q '^negative_q_codes' $$log 2>/dev/null; then \
	    grep '^|' $$log; echo; grep '^negative Q' $$log; \
	  else echo "Failed, no result: $$(grep -m1 -i 'error\|failed\|exited' build/scan_$(CORNER).txt)"; fi; } >> doc/code-scan.md
