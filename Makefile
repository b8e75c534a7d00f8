# iris-pincap: pin capacitance of a macro's interface cells
#
#   make          characterise the cells and corners built so far, write and check their Liberty under build/
#   make test     the project's tests (no full characterisation)
#   make ci       the CI sample from a cold cache, with every own check
#   make signoff  sign-off of the whole library (signoff run signoff/pincap.toml)
#   make publish  copy the build's reports into reports/ and refresh the samples in lib/

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
PINCAP := $(BIN)/pincap
BUILD ?= build
JOBS ?= $(shell nproc)
# Every target but publish and samples writes under $(BUILD), so that the work tree stays clean.
REPORTS ?= $(BUILD)/reports
# Committed reports, which make publish refreshes.
PUBLISH ?= reports

# Cells and corners built so far; ci/sample.toml names the CI sample. inv_1 and nand2_1 are
# the mapping cells, which let Yosys's abc map a design with the library.
CELLS ?= clkbuf_8 mux2i_1 ebufn_2 fa_1 a2bb2o_4 sdfxtp_1 inv_1 nand2_1
# Cells measured, fitted and checked, but held out of the written library. None is held now.
HELD ?=
CORNERS ?= tt ss ff
# The kit-median check runs its own decks on every interface and mapping cell at every corner.
CHECK_CORNERS ?= tt ss ff
# Boundary nets of nets/ to check, or every one where empty. Each corner leaves out a net whose load cell its library lacks.
NETS ?=

# Check the variables that the recipes pass to the shell unquoted, before any step or $(shell) runs
comma := ,
DIGITS := 0 1 2 3 4 5 6 7 8 9
NAME_CHARACTERS := a b c d e f g h i j k l m n o p q r s t u v w x y z \
  A B C D E F G H I J K L M N O P Q R S T U V W X Y Z $(DIGITS) _
PATH_CHARACTERS := $(NAME_CHARACTERS) - . / +
# Remove each of a list of characters from a text
without = $(if $(2),$(call without,$(subst $(firstword $(2)),,$(1)),$(wordlist 2,$(words $(2)),$(2))),$(1))
# Read a value as given, so that a '$' from the command line or the environment is seen, not expanded
given = $(if $(filter file default,$(origin $(1))),$($(1)),$(value $(1)))
# Stop on the first word of a variable that holds other characters
check_words = $(foreach word,$(call given,$(1)),$(if $(call without,$(word),$(2)),$(error $(1) holds '$(word)', but only $(3) may be given)))
# Stop on a variable that is not one word
check_one = $(if $(filter 1,$(words $(call given,$(1)))),,$(error $(1) holds '$(call given,$(1))', but only one $(2) may be given))
$(foreach variable,CELLS HELD CORNERS CHECK_CORNERS NETS KPEX_CELLS PEERS,\
  $(call check_words,$(variable),$(NAME_CHARACTERS),names of letters$(comma) digits and underscores))
$(foreach variable,BUILD REPORTS PUBLISH,\
  $(call check_one,$(variable),path)\
  $(call check_words,$(variable),$(PATH_CHARACTERS),a path of letters$(comma) digits and _ - . / +))
# Check JOBS last, because its default runs a shell, and make expands the variables it exports to that shell.
$(call check_one,JOBS,count)
$(call check_words,JOBS,$(DIGITS),a count of digits)

RUN := $(PINCAP) --build $(BUILD) -j $(JOBS)

# The klayout-pex peer runs in a Python 3.12 environment of its own, on the six interface cells.
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV := .venv-kpex
KPEX_CELLS ?= clkbuf_8 mux2i_1 ebufn_2 a2bb2o_4 fa_1 sdfxtp_1
# Peers that make runs after the build; make ci leaves them out.
PEERS ?= kpex

.PHONY: all venv netlists characterise lib checks method kit-median map miller nets report samples publish publish-reports test ci signoff clean
.PHONY: kpex-venv kpex-netlists kpex-checks kpex

all: lib checks report $(PEERS)

venv: $(VENV)/installed

# Say what pip installs, because it prints nothing while it downloads.
$(VENV)/installed: pyproject.toml
	@echo "== installing into $(VENV) from PyPI: $(shell $(PYTHON) -c 'import tomllib; print(", ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))') and the project (about 30 s)"
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e .
	touch $@

kpex-venv: $(KPEX_VENV)/installed

$(KPEX_VENV)/installed: requirements-kpex.txt
	@echo "== installing into $(KPEX_VENV) from PyPI: $(shell cat requirements-kpex.txt) and its dependencies (about 20 s)"
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet -r requirements-kpex.txt
	touch $@

# Extract, then stop on a pin whose gate area differs from the kit's SPICE netlist.
netlists: venv
	@echo "== extracting netlists"
	$(RUN) extract
	$(RUN) check extraction --reports $(REPORTS)

# Measure, fit, write and check each cell at each corner, then merge the cells that passed.
# A miss of the split check stops the build; a miss of the unseen check leaves the cell out at merge.
characterise: netlists
	@for corner in $(CORNERS); do \
	  for cell in $(CELLS) $(HELD); do \
	    echo "== $$cell at $$corner"; \
	    $(RUN) measure $$cell $$corner || exit 1; \
	    $(RUN) fit $$cell $$corner || exit 1; \
	    $(RUN) lib $$cell $$corner || exit 1; \
	    $(RUN) check unseen $$cell $$corner || exit 1; \
	    $(RUN) check split $$cell $$corner || exit 1; \
	  done; \
	done

lib: characterise
	@for corner in $(CORNERS); do \
	  echo "== merging $$corner"; \
	  $(RUN) merge $$corner $(CELLS) || exit 1; \
	done

method: netlists
	@for corner in $(CORNERS); do \
	  echo "== method checks at $$corner"; \
	  $(RUN) check method $$corner --reports $(REPORTS) || exit 1; \
	done

kit-median: lib
	@echo "== kit comparison"
	$(RUN) check kit-median --gates written --reports $(REPORTS) $(CORNERS)
	$(RUN) check kit-median --gates own --reports $(REPORTS) $(CHECK_CORNERS)

# Map the small design with each corner's library in Yosys, prove it and read one net in OpenSTA.
map: lib
	@for corner in $(CORNERS); do \
	  echo "== mapping with the $$corner library"; \
	  $(RUN) check map $$corner --reports $(REPORTS) || exit 1; \
	done

# Check the written Miller parts against direct free and held-output runs, and tabulate and plot every arc's.
miller: lib
	@for corner in $(CORNERS); do \
	  echo "== Miller check at $$corner"; \
	  $(RUN) check miller $$corner $(CELLS) $(HELD) --reports $(REPORTS) || exit 1; \
	done

# Tabulate each corner's layer data, then check its boundary nets against ngspice on the full RC trees.
nets: lib
	@for corner in $(CORNERS); do \
	  echo "== layer data and boundary nets at $$corner"; \
	  $(RUN) layers $$corner --reports $(REPORTS) || exit 1; \
	  $(RUN) check nets $$corner $(NETS) --reports $(REPORTS) || exit 1; \
	done

checks: method kit-median map miller nets

report: lib
	@echo "== reports"
	@for corner in $(CORNERS); do $(RUN) report $$corner $(CELLS) $(HELD) --held "$(HELD)" --reports $(REPORTS) || exit 1; done

# Extract the kpex netlists, compare them with the full pass at each corner and write kpex.md.
kpex-netlists: netlists kpex-venv
	@echo "== extracting kpex netlists"
	$(RUN) kpex $(KPEX_CELLS)

kpex-checks: kpex-netlists
	@for corner in $(CORNERS); do \
	  for cell in $(KPEX_CELLS); do \
	    echo "== kpex $$cell at $$corner"; \
	    $(RUN) check kpex $$cell $$corner || exit 1; \
	  done; \
	done

kpex: kpex-checks
	@echo "== kpex report"
	$(RUN) kpex-report $(KPEX_CELLS) --corners $(CORNERS) --reports $(REPORTS)

# Merge the CI sample's cells into the committed samples, which CI's sign-off compares with its own build.
samples: lib
	@for corner in $(call SAMPLE,corners); do \
	  $(RUN) merge $$corner $(call SAMPLE,cells) --out lib/iris_pincap__$$corner.lib || exit 1; \
	done

# Reports of make, which publish copies. The kit-median reports cover the corners of both gates.
PUBLISHED = extraction.md $(foreach corner,$(CORNERS),unseen-$(corner).md pins-$(corner).md split-$(corner).md split-$(corner).png) \
  $(foreach corner,$(CORNERS),method-$(corner).md map-$(corner).md miller-$(corner).md miller-$(corner).png) \
  $(foreach corner,$(CORNERS),layers-$(corner).md nets-$(corner).md nets-$(corner).png) \
  $(foreach corner,$(sort $(CORNERS) $(CHECK_CORNERS)),kit-median-$(corner).md kit-error-$(corner).png) \
  $(if $(filter kpex,$(PEERS)),kpex.md)

# Refresh the committed reports and samples from the build of make and make signoff.
publish: publish-reports samples

# Copy the reports of make, and the sign-off report where make signoff has written it. Check every
# report before the first copy, so that a missing one leaves reports/ as it was.
publish-reports:
	@missing=""; \
	  for name in $(PUBLISHED); do test -f $(REPORTS)/$$name || missing="$$missing $$name"; done; \
	  if [ -n "$$missing" ]; then echo "publish: missing under $(REPORTS):$$missing; run make first"; exit 1; fi
	@mkdir -p $(PUBLISH)
	cp $(addprefix $(REPORTS)/,$(PUBLISHED)) $(PUBLISH)/
	@if [ -f $(REPORTS)/signoff-full.md ]; then \
	  cp $(REPORTS)/signoff-full.md $(PUBLISH)/ && echo "copied $(REPORTS)/signoff-full.md"; \
	else \
	  echo "did not copy signoff-full.md, because $(REPORTS)/signoff-full.md is missing; make signoff writes it"; \
	fi

test: venv kpex-venv
	@echo "== tests"
	$(BIN)/python -m pytest -ra tests

SAMPLE = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("ci/sample.toml", "rb"))["$(1)"]))')

# Keep the CI sample's reports apart from those of make, so that make publish never copies them.
ci: venv
	@echo "== CI sample from a cold cache"
	rm -rf $(BUILD)/cache
	$(MAKE) all PEERS= CELLS="$(call SAMPLE,cells)" HELD= CORNERS="$(call SAMPLE,corners)" NETS="$(call SAMPLE,nets)" \
	  REPORTS=$(BUILD)/ci/reports

# Sign off the whole library and record the verdict; the report fails on anything but PASS or OPEN.
signoff: venv
	@echo "== sign-off of the whole library"
	@mkdir -p $(BUILD); status=0; signoff run signoff/pincap.toml > $(BUILD)/signoff-full.txt 2>&1 || status=$$?; \
	  cat $(BUILD)/signoff-full.txt; \
	  $(RUN) signoff-report $(BUILD)/signoff-full.txt --status $$status --reports $(REPORTS)

clean:
	rm -rf $(BUILD)
