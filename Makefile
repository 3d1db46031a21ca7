# apex-drift build and flow

# build and simulate with every core unless told otherwise
MAKEFLAGS += --jobs=$(shell nproc)

CXX ?= g++
CXXFLAGS ?= -O2 -g
CXXFLAGS += -std=c++17 -Wall -Wextra -Isrc -I/usr/include/eigen3 -MMD -MP
LDLIBS = -ltomlplusplus -lboost_filesystem -lcrypto -lpthread

PACKAGES = g++ make pkg-config libeigen3-dev libboost-dev libboost-math-dev \
           libboost-filesystem-dev libtomlplusplus-dev libgtest-dev libssl-dev patch gnuplot-nox
TOOLS = ngspice sta yosys yosys-abc signoff gnuplot

CELLS = $(ALL_CELLS)
ALL_CELLS = sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_2 \
            sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1

LIBRARY_SOURCES = $(filter-out src/main.cpp,$(wildcard src/*/*.cpp))
LIBRARY_OBJECTS = $(LIBRARY_SOURCES:%.cpp=build/obj/%.o)
TEST_SOURCES = $(wildcard tests/unit/*.cpp)
TEST_OBJECTS = $(TEST_SOURCES:%.cpp=build/obj/%.o)

.PHONY: all deps run check test library kit-report grids sigma-grids idvg mcf fit derate aged-library aged-netlists reports samples netlists paths \
        paths-aged paths-test timed-paths bench-runner bench-mcf bench-fit clean

all: build/bin/apex-drift build/bin/unit_tests

# install what is missing
deps:
	@missing=""; for p in $(PACKAGES); do \
	  dpkg-query -W -f='$${Status}' $$p 2>/dev/null | grep -q 'install ok installed' || missing="$$missing $$p"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "deps: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "deps: $$t is not on PATH; it comes with the machine, not from a package" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "deps: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
	@mkdir -p build && touch build/deps.stamp

build/deps.stamp:
	$(MAKE) deps

build/obj/%.o: %.cpp | build/deps.stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

build/obj/libapex.a: $(LIBRARY_OBJECTS)
	@rm -f $@
	ar rcs $@ $^

build/bin/apex-drift: build/obj/src/main.o build/obj/libapex.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDLIBS)

build/bin/unit_tests: $(TEST_OBJECTS) build/obj/libapex.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -lgtest -lgtest_main $(LDLIBS)

# extracted netlists, copied as signoff writes them
netlists: $(ALL_CELLS:%=build/netlist/tt/%.spice)

build/netlist/tt/%.spice: signoff/apex-drift.toml | build/deps.stamp
	@mkdir -p build/extracted-tmp/$* $(dir $@)
	signoff extract signoff/apex-drift.toml $* --to build/extracted-tmp/$*
	cp build/extracted-tmp/$*/$*.spice $@

# characterized library, each cell judged against the kit and at unseen points, then the written tables checked again
library: build/bin/apex-drift $(CELLS:%=build/netlist/tt/%.spice)
	build/bin/apex-drift characterize --corner tt --cells $(subst $(eval) ,$(comma),$(CELLS))$(if $(JOBS), --jobs $(JOBS))
	build/bin/apex-drift unseen --corner tt --gate$(if $(JOBS), --jobs $(JOBS))

# kit error by cell and arc class, from the comparison that signoff run wrote; a written cell over the bound fails
kit-report: build/bin/apex-drift
	build/bin/apex-drift kit-report --corner tt --gate

# Id-Vg tables of the six devices at tt
idvg: build/bin/apex-drift
	build/bin/apex-drift idvg --corner tt$(if $(JOBS), --jobs $(JOBS))

# defect traces and their MCF per window, from the tt tables
mcf: idvg
	build/bin/apex-drift mcf --corner tt$(if $(JOBS), --jobs $(JOBS))

# fit of the MCF distributions, from what mcf wrote
fit: mcf
	build/bin/apex-drift fit --corner tt$(if $(JOBS), --jobs $(JOBS))

# aged netlists from the fitted laws of build/mcf/tt/fit_laws.csv, and nothing else
aged-netlists: build/bin/apex-drift
	build/bin/apex-drift derate --corner tt --netlists-only

# aged netlists, the aged library on the fresh grids with its sigma tables, and its report; the written library is
# judged at unseen points and its sigma against one deck per Monte Carlo sample (SAMPLES=200 for a full run)
derate: aged-library
	build/bin/apex-drift unseen --corner tt --aged --gate$(if $(JOBS), --jobs $(JOBS))
	build/bin/apex-drift sigma-figures --corner tt --gate$(if $(SAMPLES), --samples $(SAMPLES))$(if $(JOBS), --jobs $(JOBS))

# aged netlists and the aged library with its sigma tables, unjudged
aged-library: build/bin/apex-drift
	build/bin/apex-drift derate --corner tt$(if $(JOBS), --jobs $(JOBS))

# committed short reports, refreshed from the last make check
reports:
	mkdir -p reports
	cp build/idvg/report.md reports/idvg_tt.md
	cp build/mcf/tt/report.md reports/mcf_tt.md
	cp build/lib/report.md reports/library_tt.md
	cp build/lib/kit_error.md reports/kit_error_tt.md
	cp build/paths/report.md reports/paths_tt.md
	cp build/derate/report.md reports/derate_tt.md
	cp build/derate/library.md reports/library_tt_aged.md
	cp build/derate/sigma.md reports/sigma_tt_aged.md

# refined grids of the characterized cells, written to tests/cases/grids/
grids: build/bin/apex-drift $(CELLS:%=build/netlist/tt/%.spice)
	for cell in $(CELLS); do build/bin/apex-drift grid $$cell --corner tt$(if $(JOBS), --jobs $(JOBS)) || exit 1; done

# refined sigma grids of the characterized cells, written to tests/cases/grids/sigma/, from the shift vectors and
# parametric netlists that make aged-library wrote
sigma-grids: build/bin/apex-drift
	for cell in $(CELLS); do build/bin/apex-drift sigma-grid $$cell --corner tt$(if $(JOBS), --jobs $(JOBS)) || exit 1; done

# committed samples that [[rebuilt]] holds against a fresh build; the aged one needs the fit's laws
samples: library
	$(MAKE) --no-print-directory derate
	cp build/lib/tt_025C_1v80.lib lib/tt_025C_1v80.lib
	cp build/lib/tt_025C_1v80_aged.lib lib/tt_025C_1v80_aged.lib

run: library fit
	$(MAKE) --no-print-directory derate
	$(MAKE) --no-print-directory paths
	$(MAKE) --no-print-directory paths-aged
	$(MAKE) --no-print-directory timed-paths
	@echo "run: library build/lib/tt_025C_1v80.lib, report build/lib/report.md"
	@echo "run: aged netlists build/netlist/tt_aged/, aged library build/lib/tt_025C_1v80_aged.lib, report build/derate/report.md"
	@echo "run: adder mapped onto both libraries and its paths timed against ngspice with both, report build/paths/report.md"
	@echo "run: Id-Vg tables build/idvg/tt/, report build/idvg/report.md"
	@echo "run: MCF samples build/mcf/tt/, fit and report build/mcf/tt/report.md, plots build/mcf/tt/plots/"

test: all netlists
	build/bin/unit_tests

check: all
	bash tests/check.sh

# small design mapped onto the written library, or LIB=..., and its worst path
paths:
	bash tests/paths.sh $(LIB)

# the same design mapped and proved onto the aged library, as a section of the fresh library's mapping report
paths-aged:
	bash tests/paths.sh build/lib/tt_025C_1v80_aged.lib build/paths/aged build/paths/report.md

# longest sensitized path of each output edge timed by OpenSTA and by ngspice of the whole netlist, on the fresh
# library and on the aged one with the aged netlists; over 10 % on either fails
timed-paths: build/bin/apex-drift
	build/bin/apex-drift paths --corner tt --with-aged --gate$(if $(JOBS), --jobs $(JOBS))

# failure cases of the paths driver, on copies of the same library
paths-test:
	bash tests/paths_test.sh $(LIB)

bench-runner: build/bin/apex-drift build/netlist/tt/sky130_fd_sc_hd__inv_4.spice
	bash tests/bench_runner.sh

bench-mcf: idvg
	bash tests/bench_one_core.sh mcf

bench-fit: mcf
	bash tests/bench_one_core.sh fit

clean:
	rm -rf build/obj build/bin

comma := ,

-include $(LIBRARY_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d) build/obj/src/main.d
