.PHONY: all count test signoff records clean

all: rtl extract

include rtl/rtl.mk

count: all
	signoff sim signoff/kinbeat.toml count --corner tt

.PHONY: layout extract
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null

# the simulated core: Magic's extraction with its parallel fingers and units merged
extract: layout
	signoff extract layout/extract.toml core
	python3 layout/merge_parallel.py build/extracted/core.spice build/layout/core_extracted.spice

.PHONY: flow
flow:
	signoff sim signoff/kinbeat.toml flow --corner tt

test: rtl
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/kinbeat.toml

clean:
	rm -rf build

# runs outside CI, recorded in doc/design_notes.rst
records: all
	signoff sim records/kinbeat_records.toml count_code12 --corner tt
	signoff sim records/kinbeat_records.toml count_code14 --corner tt
	signoff sim records/kinbeat_records.toml count_code7 --corner tt
	signoff sim records/kinbeat_records.toml ageing_code7_10mv --corner tt
	signoff sim records/kinbeat_records.toml ageing_code7_3mv --corner tt
	signoff sim records/kinbeat_records.toml wake_after_power_down --corner ss_cold
	signoff sim records/kinbeat_records.toml wake_after_power_down --corner ff_hot
	signoff sim records/kinbeat_records.toml ring_crossing --corner ff_1v6_hot
	signoff sim records/kinbeat_records.toml trim_crossing --corner ff_1v6_hot
	signoff sim records/kinbeat_records.toml idd_crossing --corner ff_1v6_hot
	signoff sim records/kinbeat_records.toml ring_crossing --corner ff_rc_high_cold
	signoff sim records/kinbeat_records.toml trim_crossing --corner ff_rc_high_cold
	signoff sim records/kinbeat_records.toml idd_crossing --corner ff_rc_high_cold
	signoff sim records/kinbeat_records.toml ring_crossing --corner ff_rc_high_hot
	signoff sim records/kinbeat_records.toml trim_crossing --corner ff_rc_high_hot
	signoff sim records/kinbeat_records.toml idd_crossing --corner ff_rc_high_hot
	signoff sim records/kinbeat_records.toml ring_crossing --corner ss_rc_low_cold
	signoff sim records/kinbeat_records.toml trim_crossing --corner ss_rc_low_cold
	signoff sim records/kinbeat_records.toml idd_crossing --corner ss_rc_low_cold
	signoff sim records/kinbeat_records.toml ring_crossing --corner ss_rc_low_hot
	signoff sim records/kinbeat_records.toml trim_crossing --corner ss_rc_low_hot
	signoff sim records/kinbeat_records.toml idd_crossing --corner ss_rc_low_hot
	signoff sim records/kinbeat_records.toml count_crossing --corner ff_rc_high_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_rails -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=open_join -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_avdd -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_clock_supply -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_tap_loads -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_sampler_clock -D step_ps=20 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=10 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_rails -D step_ps=10 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=open_join -D step_ps=10 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_clock_supply -D step_ps=10 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_tap_loads -D step_ps=10 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_sampler_clock -D step_ps=10 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=5 --corner ss_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=20 --corner ff_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=10 --corner ff_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=ideal_rails -D step_ps=10 --corner ff_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=open_join -D step_ps=10 --corner ff_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=5 --corner ff_cold
	signoff sim records/kinbeat_records.toml pulling_cut -D cut=none -D step_ps=5 --corner tt
	signoff sim records/kinbeat_records.toml rtn_spread --corner tt
	signoff sim records/kinbeat_extracted_records.toml ring_crossing trim_crossing idd_crossing --corner ff_1v6_hot,ff_rc_high_cold,ff_rc_high_hot,ss_rc_low_cold,ss_rc_low_hot
	signoff sim records/kinbeat_extracted_records.toml count_crossing --corner ff_rc_high_cold
