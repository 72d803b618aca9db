.PHONY: all test signoff clean

all: rtl

include rtl/rtl.mk

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/kinbeat.toml

clean:
	rm -rf build
