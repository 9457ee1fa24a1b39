# almeye build and benches

PYTHON ?= python3

# keep Python from writing bytecode caches beside the sources
export PYTHONDONTWRITEBYTECODE := 1
CORNER ?= tt
SEED ?= 3
DQ ?= 0
SLICE ?= 0
CELLS := rx_odt ctle strongarm offset_dac pi clkbuf_trim rx_retime rx_demux2 \
         tx_clkdiv tx_retime2 tx_mux4 pod_predriver pod_leg
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists lane corners pi driver model logic synth model-params test signoff pending \
        cal scan wireload plots datasheet cal-sweep clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.py $(wildcard xschem/symbols/*.sym) $(wildcard xschem/*.sym)
	$(PYTHON) tools/netlist.py $*

lane: netlists
	CORNER=$(CORNER) $(PYTHON) benches/lane.py

corners: netlists
	for corner in tt ss ff; do CORNER=$$corner $(PYTHON) benches/lane.py || exit 1; done

pi: netlists
	CORNER=$(CORNER) $(PYTHON) benches/pi.py

driver: netlists
	CORNER=$(CORNER) $(PYTHON) benches/driver.py

model: netlists
	CORNER=$(CORNER) $(PYTHON) benches/model.py

logic:
	$(PYTHON) benches/logic.py

# the byte logic mapped onto the slow ASAP7 Liberty and timed at the slow corner (SYNTH_HIERARCHICAL=1 keeps
# large modules and counts cells by module)
synth:
	$(PYTHON) tools/synth.py $(if $(filter 1,$(SYNTH_HIERARCHICAL)),--hierarchical)

# the logic bench's model parameters, from block runs at tt; rerun after a circuit change
model-params: netlists
	$(PYTHON) tools/model_params.py --corner tt

test: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

# one seed's offsets and skews before and after trim, transistors at the trained codes
cal: netlists
	CORNER=$(CORNER) $(PYTHON) benches/mismatch.py --seed $(SEED)

# one slice's eye map from the logic's eye-scan engine on the model, after training
scan:
	$(PYTHON) logic_tb/scan.py --dq $(DQ) --slice $(SLICE)

# every margin with nominal and with doubled wire loads at tt, ss and ff (doc/wireload.md)
wireload: netlists
	$(PYTHON) tools/wireload.py

# channel loss and the read and write eyes from a lane run's folder (make lane first, or LANE=<its folder>)
LANE ?= build/lane/$(CORNER)
LANE_RUN ?= make lane CORNER=$(CORNER)
plots:
	$(PYTHON) tools/plots.py --lane $(LANE) --corner $(CORNER) --run-name "$(LANE_RUN)"

# the datasheet from the last sign-off run, the wire-load table and the plots (doc/datasheet.md)
datasheet:
	$(PYTHON) tools/datasheet.py

# targets of the specification that are not built yet
cal-sweep:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
