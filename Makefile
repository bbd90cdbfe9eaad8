PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/ishi_tick.toml
RING_GDS ?= build/layout/ring.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := bias_gen ldo trim_dac spread_dac ring nonoverlap level_shifter phase_latch phase_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout picture test rules sim check signoff pending crossings ladder-sweep accuracy laws model-sweep trim-sweep spectrum spread-steps plots clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for one. The kit's xschemrc takes the kit's
# name from PDK in the environment, so it is set here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $<
	@test -s $@
	@! grep -n "NOT FOUND\|symbol not found\|ERROR" $@

layout: build/layout/ring.gds

# Magic exits 0 when the script stops on an error, so the log and the GDS are checked.
build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/ring.log 2>&1
	@! grep -A3 "^Error parsing" build/layout/ring.log
	@grep "^ring:" build/layout/ring.log
	@test -s $@

# the layout picture in doc/, committed beside this rule
picture: build/layout/ring.gds layout/ring_picture.py
	klayout -zz -r layout/ring_picture.py -rd gds=build/layout/ring.gds -rd png=doc/ring_layout.png

test:
	$(PYTHON) -m pytest -q tests

# our own measure of LU.b and wide-metal spacing, apart from signoff's DRC
rules:
	$(PYTHON) layout/check_rules.py $(RING_GDS)

# the macro at typical, mid code
sim: netlists layout
	signoff sim $(CONFIG) macro --corner typ

# every configuration in signoff/, each run whole even when one before it fails
signoff: netlists layout
	@date -u +"signoff run started at %T UTC on $$(nproc) cores"
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run $$config || status=1; \
	done; date -u +"signoff run ended at %T UTC"; exit $$status

pending:
	@cat signoff/pending

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSINGS := slow_cold fast_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := bias_loop bias_start ldo_loop core ladder phase_path

crossings: netlists layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$corner.$$bench.txt 2>&1 || status=1; \
	  cat build/crossings/$$corner.$$bench.txt; \
	done; done; exit $$status

# the ladder's current at every code at the sign-off's three corners and over the five fixed-seed
# mismatch samples at typ, outside CI
ladder-sweep: netlists layout
	@mkdir -p build/crossings
	@for corner in typ slow fast; do \
	  signoff sim benches/crossings.toml ladder --corner $$corner > build/crossings/$$corner.ladder.txt 2>&1 || exit 1; \
	  cat build/crossings/$$corner.ladder.txt; \
	done
	@signoff sim benches/crossings.toml ladder --corner typ --samples 5 > build/crossings/typ_samples.ladder.txt 2>&1 || exit 1; \
	  cat build/crossings/typ_samples.ladder.txt

# the frequency benches under the sign-off's solver settings and under converged ones, once, outside CI;
# make -j3 accuracy runs the corners side by side. signoff sim's status is not read, since the sign-off's
# rows at one corner miss off it; accuracy.py fails on a run that printed nothing.
ACCURACY_CORNERS := typ slow fast
.PHONY: $(ACCURACY_CORNERS:%=accuracy-%)

accuracy: $(ACCURACY_CORNERS:%=accuracy-%)

$(ACCURACY_CORNERS:%=accuracy-%): accuracy-%: netlists layout
	@mkdir -p build/accuracy; rm -f build/accuracy/cpu_$*.txt
	@for config in signoff/ishi_tick.toml benches/converged.toml; do \
	  name=$$(basename $$config .toml); out=build/accuracy/$$name/$*; \
	  time="/usr/bin/time -a -o build/accuracy/cpu_$*.txt -f $$name:%C:%U:%S"; \
	  $$time signoff sim $$config macro enable pushing --corner $* --out $$out/decks; \
	  $$time signoff sim $$config clock --corner $* --at temp=25 --at vdd=3.3 --samples 0 --out $$out/clock; \
	  $$time signoff sim $$config clock --corner $* --at temp=-40 --at vdd=2.7 --samples 0 --out $$out/cold; \
	  $$time signoff sim $$config clock --corner $* --at temp=125 --at vdd=3.6 --samples 0 --out $$out/hot; \
	  $$time signoff sim $$config power_up --corner $* --at ramp_us=1 --at vref_case=0,1 --out $$out/power_up; \
	  $$time signoff sim $$config model --corner $* --out $$out/model; \
	done
	@for part in decks clock cold hot power_up model; do \
	  $(PYTHON) benches/accuracy.py build/accuracy/ishi_tick/$*/$$part/spec build/accuracy/converged/$*/$$part/spec || exit 1; \
	done
	@cat build/accuracy/cpu_$*.txt

# the model's law at each corner, from the model bench, into the committed model/corner_laws.json
laws: netlists layout
	@for corner in typ slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/laws/$$corner || exit 1; \
	done
	$(PYTHON) model/write_laws.py build/laws/typ/spec/model/typ build/laws/slow/spec/model/slow build/laws/fast/spec/model/fast

# records too long for CI, on the model at the committed laws
model-sweep:
	$(PYTHON) model/records.py codes

trim-sweep:
	$(PYTHON) model/records.py trims

spectrum:
	$(PYTHON) model/records.py spectrum

# the whole macro through spread steps at three corners, outside CI
spread-steps: netlists layout
	signoff sim $(CONFIG) spread_steps --corner typ,slow,fast --at temp=25 --at vdd=3.3 --out build/spread_steps

# the datasheet's plots, from the last whole sign-off run
plots:
	$(PYTHON) doc/plots.py --run build/signoff/ishi_tick --out doc/plots

check: netlists layout test rules signoff

clean:
	rm -rf build
