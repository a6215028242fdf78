# REVIEW RUNS OUTSIDE CI: ESD PAIR, REFERENCE RANGE, PACKAGE, STEADY TONE
# Each target runs its bench at every corner, then prints its figures and writes a .csv and a .txt in
# build/review. The first line of the .txt holds the command and the commit that it ran on.
RUNS := build/review
RUNS_CONFIG := benches/review/runs.toml
RUNS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RUNS_SIM := signoff sim $(RUNS_CONFIG)
RUNS_SUMMARY := python3 benches/review/summary.py
RUNS_AT = at commit $$(git describe --always --dirty)
ESD_POWERS ?= 0,4,6,7,8,9,10

# The search runs at the corners with the lowest and the highest kept match code without a package.
PACKAGE_SEARCH_CORNERS ?= ss_cold,ff_hot

# The steady tones run at the ramp's own P1dB and at the largest low-gain input that the README states.
# The P1dB tone at ff_cold ran for over two hours without reaching 1.5 us; STEADY_P1DB=0 leaves it out.
STEADY_CORNERS ?= tt,ff_cold
LG_LARGEST_DBM ?= -7
STEADY_P1DB ?= 1

.PHONY: review-esd review-iref review-package review-package-search review-steady

# Transmit burst with the 2 kV ESD pair beside the clamp over the PA power, and without it at +4 dBm
review-esd: layout
	$(RUNS_SIM) esd --corner $(RUNS_CORNERS) --samples 0 --at esd=1 --at pa_dbm=$(ESD_POWERS) -j 2 --out $(RUNS)/esd_pair
	$(RUNS_SIM) esd --corner $(RUNS_CORNERS) --samples 0 --at esd=0 --at pa_dbm=4 -j 2 --out $(RUNS)/esd_bare
	$(RUNS_SUMMARY) esd $(RUNS)/esd_pair $(RUNS)/esd_bare --out $(RUNS)/esd \
	  --command "make review-esd ESD_POWERS=$(ESD_POWERS) $(RUNS_AT)"

# One trim at 10 uA, then the LNA current at 8 to 12 uA and with iref open
review-iref: layout
	$(RUNS_SIM) iref --corner $(RUNS_CORNERS) --samples 0 -j 2 --out $(RUNS)/iref
	$(RUNS_SUMMARY) iref $(RUNS)/iref --out $(RUNS)/iref --command "make review-iref $(RUNS_AT)"

# Largest pin capacitance and package inductance that leave a spare code, found by halving
review-package-search: layout
	$(RUNS_SIM) package_search --corner $(PACKAGE_SEARCH_CORNERS) --samples 0 -j 2 --out $(RUNS)/package_search
	$(RUNS_SUMMARY) package_search $(RUNS)/package_search --out $(RUNS)/package_ends \
	  --command "make review-package-search PACKAGE_SEARCH_CORNERS=$(PACKAGE_SEARCH_CORNERS) $(RUNS_AT)"

# Both ends of each range at every corner. PACKAGE_C_PIN_FF and PACKAGE_L_NH, given together, take the
# place of the search.
review-package: layout $(if $(and $(PACKAGE_C_PIN_FF),$(PACKAGE_L_NH)),,review-package-search)
	c_ff="$(PACKAGE_C_PIN_FF)"; l_nh="$(PACKAGE_L_NH)"; \
	if [ -z "$$c_ff" ] || [ -z "$$l_nh" ]; then \
	  c_ff=$$(sed -n 's/^c_pin_end_ff = //p' $(RUNS)/package_ends.txt); \
	  l_nh=$$(sed -n 's/^l_package_end_nh = //p' $(RUNS)/package_ends.txt); \
	fi; \
	case "$$c_ff$$l_nh" in ""|*-*) echo "review-package: no spare ends ($$c_ff fF, $$l_nh nH)"; exit 1;; esac; \
	$(RUNS_SIM) package --corner $(RUNS_CORNERS) --samples 0 --at c_pin=0,$${c_ff}e-15 --at l_package=0,$${l_nh}e-9 \
	  -j 2 --out $(RUNS)/package && \
	$(RUNS_SUMMARY) package $(RUNS)/package --out $(RUNS)/package \
	  --command "make review-package PACKAGE_C_PIN_FF=$$c_ff PACKAGE_L_NH=$$l_nh $(RUNS_AT)"

# Low-gain tone held for 1.5 us at the ramp's P1dB and at the largest low-gain input
review-steady: layout
	$(RUNS_SIM) steady --corner $(STEADY_CORNERS) --samples 0 --at largest_dbm=$(LG_LARGEST_DBM) \
	  --at p1db=$(STEADY_P1DB) -j 2 --out $(RUNS)/steady
	$(RUNS_SUMMARY) steady $(RUNS)/steady --out $(RUNS)/steady --command "make review-steady \
	  STEADY_CORNERS=$(STEADY_CORNERS) LG_LARGEST_DBM=$(LG_LARGEST_DBM) STEADY_P1DB=$(STEADY_P1DB) $(RUNS_AT)"
