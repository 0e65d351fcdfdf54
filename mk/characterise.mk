CHARACTERISE := build/characterise
CHARACTERISE_CORNERS := tt,ss_cold,ss_hot,ss_hot_lowrc,ff_hot
CHARACTERISE_AMPLITUDES := 0.8,1.0,1.1,1.2,1.3,1.4,1.5,1.6
CHARACTERISE_TRACKS := 15,20,25,30,40,50,100
CHARACTERISE_SIM = PATH=$(abspath $(BIN)):$$PATH signoff sim sweeps/characterise.toml --samples 0 -j 4

.PHONY: characterise gain_spread

# signoff sim empties its --out folder, so each bench has a folder of its own.
# A failed run is kept in the record, and the summary then fails.
characterise: extracted
	rm -rf $(CHARACTERISE)
	mkdir -p $(CHARACTERISE)
	$(CHARACTERISE_SIM) wake_energy --corner tt --out $(CHARACTERISE)/wake_energy 2>&1 | tee $(CHARACTERISE)/wake_energy.log
	$(CHARACTERISE_SIM) linear_range --corner $(CHARACTERISE_CORNERS) --at amplitude=$(CHARACTERISE_AMPLITUDES) \
		--out $(CHARACTERISE)/linear_range 2>&1 | tee $(CHARACTERISE)/linear_range.log
	$(CHARACTERISE_SIM) track_time --corner $(CHARACTERISE_CORNERS) --at track_ns=$(CHARACTERISE_TRACKS) \
		--out $(CHARACTERISE)/track_time 2>&1 | tee $(CHARACTERISE)/track_time.log
	$(BIN)/python -m rousehold.characterise summary $(CHARACTERISE) --corners $(CHARACTERISE_CORNERS) \
		--amplitudes $(CHARACTERISE_AMPLITUDES) --tracks $(CHARACTERISE_TRACKS)

# gain error and offset from 20 mismatch seeds at gains 2 and 4, tt
gain_spread: extracted
	PATH=$(abspath $(BIN)):$$PATH signoff sim sweeps/characterise.toml gain_spread --corner tt --samples 20 \
		--out build/gain_spread 2>&1 | tee build/gain_spread.log
