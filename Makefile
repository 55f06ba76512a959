CONFIG := signoff/ctdsm.toml
PYTHON ?= python3

.PHONY: all sim test check lock clean

all: test

sim:
	signoff sim $(CONFIG) loop_fast --corner tt

test:
	$(PYTHON) -m pytest -q

check: test
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec .pytest_cache
