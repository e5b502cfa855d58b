# Sweeps outside CI, each recorded under doc/

.PHONY: aux_sweep crossed scan noise records records-samples plots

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

# input-referred noise of the front end at every corner, an estimate from .noise, its
# input-referred density integrated over 79 to 81 MHz by scripts/noise.tcl
NOISE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
noise:
	@mkdir -p build
	@{ echo; echo "## $$(date -u +%Y-%m-%d), commit $(COMMIT)"; echo; \
	  echo "| Corner | Code | Input density at 80 MHz (nV/rtHz) | Input noise, 79 to 81 MHz (uV rms) | SNR bound at 0 dBFS (dB) |"; echo "|---|---|---|---|---|"; } >> doc/noise.md
	@for corner in $(NOISE_CORNERS); do \
	  log=build/noise/$$corner/spec/noise/$$corner/command.log; \
	  signoff sim sweeps/noise.toml noise --corner $$corner --out build/noise/$$corner > build/noise_$$corner.txt 2>&1; \
	  if grep -q '^input_noise_uvrms' $$log 2>/dev/null; then \
	    echo "| $$corner | $$(sed -n 's/^noise_code = //p' $$log) | $$(sed -n 's/^input_density_80mhz_nv = //p' $$log) | $$(sed -n 's/^input_noise_uvrms = //p' $$log) | $$(sed -n 's/^thermal_snr_full_scale_db = //p' $$log) |"; \
	  else echo "| $$corner | failed, no result | | | |"; fi >> doc/noise.md; \
	done

# long records of the real-number model, one run at a time: make records, make records-samples SAMPLES=10
RECORDS_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SAMPLES ?= 10
RECORDS_JOBS ?= 1
records:
	@mkdir -p build/records
	@rm -f build/records_corners.txt
	@for corner in $(RECORDS_CORNERS); do \
	  rm -rf build/records/$$corner build/records_runs/$$corner; \
	  RECORDS_COMMIT="$(COMMIT)" signoff sim sweeps/records.toml records --corner $$corner -j $(RECORDS_JOBS) \
	    --out build/records_runs/$$corner >> build/records_corners.txt 2>&1; \
	done; true
	-tclsh scripts/records_table.tcl doc/model-records.md "Corners, \`make records\` on $$(date -u +%Y-%m-%d), commit $(COMMIT)" \
	  Corner build/records build/records_corners.txt $(RECORDS_CORNERS)

records-samples:
	@mkdir -p build/records
	@rm -rf build/records/tt_sample* build/records_runs/samples
	-RECORDS_COMMIT="$(COMMIT)" signoff sim sweeps/records.toml records --corner tt --samples $(SAMPLES) -j $(RECORDS_JOBS) \
	  --out build/records_runs/samples > build/records_samples.txt 2>&1
	-tclsh scripts/records_table.tcl doc/model-records.md \
	  "Mismatch samples at tt, \`make records-samples SAMPLES=$(SAMPLES)\` on $$(date -u +%Y-%m-%d), commit $(COMMIT)" \
	  Sample build/records build/records_samples.txt $(foreach n,$(shell seq 1 $(SAMPLES)),tt_sample$(n))

# datasheet pictures from build/records/ and the transistor spectra of make spectrum
SPECTRA ?= build/spectrum
plots:
	python3 doc/plots.py --records build/records --spectra $(SPECTRA) --out doc
