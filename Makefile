PYTHON ?= python3
BUILD := build

.PHONY: all layout test clean

all: layout

layout:
	$(PYTHON) -m medlane.build $(BUILD)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
