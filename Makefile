.PHONY: all count test signoff clean

all: rtl

include rtl/rtl.mk

count: all
	signoff sim signoff/kinbeat.toml count --corner tt

test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/kinbeat.toml

clean:
	rm -rf build
