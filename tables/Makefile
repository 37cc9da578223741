here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(here)..)
out := $(root)/build/tables
runs := $(root)/build/run
run := $(root)/benches/run.sh
decks := mos inv tspc
corners := tt ss ff

# drop the scale column that wrdata repeats and join with commas
tocsv := awk 'NR > 1 { for (i = 2; i <= NF; i++) $$i = sprintf("%.6g", $$i) } { $$1 = ""; sub(/^ +/, ""); gsub(/ +/, ","); print }'

# one ngspice at a time
.NOTPARALLEL:
.SECONDEXPANSION:
.PHONY: all clean

all: $(foreach deck,$(decks),$(foreach corner,$(corners),$(out)/$(deck)-$(corner).txt))

$(out)/%.txt: $(here)$$(word 1,$$(subst -, ,$$*)).sp $(run)
	@mkdir -p $(out)
	rm -f $(runs)/tables-$*/*.dat
	RUN_DIR=$(runs)/tables-$* $(run) $(here)$(word 1,$(subst -, ,$*)).sp $(word 2,$(subst -, ,$*)) > $@.tmp
	for data in $(runs)/tables-$*/*.dat; do \
	  $(tocsv) $$data > $(out)/$$(basename $$data .dat)_$(word 2,$(subst -, ,$*)).csv; \
	done
	mv $@.tmp $@

clean:
	rm -rf $(out) $(runs)/tables-*
