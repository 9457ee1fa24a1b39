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

.PHONY: all netlists lane corners pi driver model logic synth flow model-params test signoff pending \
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

# the byte logic through the stock OpenROAD flow, one DQ hardened and placed eight times (build/flow)
flow:
	$(PYTHON) benches/flow.py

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

# every DAC and trim code of every slice, seeds 1 to 8 at tt, ss and ff, on transistors against the trained codes
# (doc/cal_sweep.md); the corners run at once and share CAL_SWEEP_JOBS
CAL_SWEEP_JOBS ?= 3
cal-sweep: netlists
	$(PYTHON) tools/cal_sweep.py --jobs $(CAL_SWEEP_JOBS) --command "make cal-sweep"

clean:
	rm -rf build
