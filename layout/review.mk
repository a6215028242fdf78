# REVIEW RUNS, OUTSIDE CI
# review-rc extracts the bank with wire resistance and reports each unit's plate-to-drain resistance and the
# bank's Q. review-holds reruns the bank, s11 and noise decks with every hold resistor split into ten segments.
# review-lna-rc extracts the LNA core with wire resistance, reports the gate and source paths of M1's cells
# and runs the core's bench on that netlist.
REVIEW := build/bank/review
REVIEW_CORNERS := tt ss_cold
review_comma := ,
review_space := $(subst ,, )
REVIEW_CORNER_LIST := $(subst $(review_space),$(review_comma),$(REVIEW_CORNERS))

.PHONY: review-rc review-holds review-lna-rc

review-rc: layout
	mkdir -p $(REVIEW)
	signoff extract benches/review/trimbank_rc.toml trimbank
	python3 benches/review/path_resistance.py build/extracted/trimbank.spice > $(REVIEW)/path_resistance.txt
	cat $(REVIEW)/path_resistance.txt
	signoff sim benches/review/trimbank_rc.toml trimbank --corner $(REVIEW_CORNER_LIST) --out $(REVIEW)/rc

review-holds: layout
	signoff sim signoff/trimbank.toml trimbank --corner $(REVIEW_CORNER_LIST) --out $(REVIEW)/lumped_bank
	signoff sim signoff/wheat.toml s11 --corner $(REVIEW_CORNER_LIST) --samples 0 --out $(REVIEW)/lumped_s11
	signoff sim signoff/wheat.toml noise --corner $(REVIEW_CORNER_LIST) --samples 0 --out $(REVIEW)/lumped_noise
	rm -f $(REVIEW)/holds_split.txt
	for corner in $(REVIEW_CORNERS); do \
	  python3 benches/review/split_holds.py $(REVIEW)/lumped_bank/spec/trimbank/$$corner $(REVIEW)/split/trimbank/$$corner \
	    > $(REVIEW)/split_trimbank_$$corner.txt || exit 1; \
	  sed "s/^/trimbank $$corner: /" $(REVIEW)/split_trimbank_$$corner.txt >> $(REVIEW)/holds_split.txt; \
	  for bench in s11 noise; do \
	    python3 benches/review/split_holds.py $(REVIEW)/lumped_$$bench/spec/$$bench/$$corner $(REVIEW)/split/$$bench/$$corner \
	      > $(REVIEW)/split_$${bench}_$$corner.txt || exit 1; \
	    sed "s/^/$$bench $$corner: /" $(REVIEW)/split_$${bench}_$$corner.txt >> $(REVIEW)/holds_split.txt; \
	  done; \
	done
	cat $(REVIEW)/holds_split.txt

REVIEW_LNA := build/lna/review

review-lna-rc: layout
	mkdir -p $(REVIEW_LNA)
	signoff extract benches/review/lna_rc.toml lna
	python3 -m benches.review.lna_paths build/extracted/lna.spice > $(REVIEW_LNA)/paths.txt
	cat $(REVIEW_LNA)/paths.txt
	signoff sim benches/review/lna_rc.toml lna_core --corner $(REVIEW_CORNER_LIST) --out $(REVIEW_LNA)/rc

# MERGED AGAINST PER-FINGER LNA
# The trimmed bench at tt on the merged netlist that CI simulates, and on Magic's own netlist with one
# transistor a finger, which takes about 18 minutes.
FINGERS := build/review/fingers

.PHONY: review-fingers

review-fingers: layout build/extracted/lna_merged.spice
	mkdir -p $(FINGERS)
	sed '/^extracted = "build\/extracted\/lna_merged.spice"/d' signoff/wheat.toml > $(FINGERS)/per_finger.toml
	signoff sim signoff/wheat.toml trimmed --corner tt --samples 0 --out $(FINGERS)/merged | tee $(FINGERS)/merged.txt
	signoff sim $(FINGERS)/per_finger.toml trimmed --corner tt --samples 0 --out $(FINGERS)/per_finger | tee $(FINGERS)/per_finger.txt
