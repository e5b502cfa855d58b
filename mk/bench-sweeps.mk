# Sweeps outside CI, each recorded under doc/

.PHONY: aux_sweep crossed scan noise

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

# input-referred noise of the front end at every corner, an estimate from .noise
NOISE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
noise:
	@mkdir -p build
	@{ echo; echo "## $$(date -u +%Y-%m-%d), commit $(COMMIT)"; echo; \
	  echo "| Corner | Code | Input noise, 79 to 81 MHz (uV rms) | SNR bound at 0 dBFS (dB) |"; echo "|---|---|---|---|"; } >> doc/noise.md
	@for corner in $(NOISE_CORNERS); do \
	  log=build/noise/$$corner/spec/noise/$$corner/command.log; \
	  signoff sim sweeps/noise.toml noise --corner $$corner --out build/noise/$$corner > build/noise_$$corner.txt 2>&1; \
	  if grep -q '^input_noise_uvrms' $$log 2>/dev/null; then \
	    echo "| $$corner | $$(sed -n 's/^noise_code = //p' $$log) | $$(sed -n 's/^input_noise_uvrms = //p' $$log) | $$(sed -n 's/^thermal_snr_full_scale_db = //p' $$log) |"; \
	  else echo "| $$corner | failed, no result | | |"; fi >> doc/noise.md; \
	done
