# fantail-adpll build, tests and sign-off

.PHONY: all model tables rtl-check test signoff pending loop-full clean

all: model

model:
	$(MAKE) -C model

tables:
	$(MAKE) -C tables

rtl-check:
	bash benches/logic/run.sh

test: model
	$(MAKE) -C model test
	bash benches/logic/run.sh

signoff: all
	signoff run signoff/adpll.toml
	signoff run signoff/dco_fine.toml

pending:
	@cat signoff/pending

# full transistor settle of the phase step, about an hour a run
loop-full: model
	bash benches/loop.sh --full

clean:
	rm -rf build
