# the search's benches and its flow, one at a time while working
logic-tb:
	signoff sim signoff/skycalbias.toml logic_tb --corner tt --out build/logic_tb

reset-test:
	signoff sim signoff/skycalbias.toml reset_test --corner tt --out build/reset_test

route:
	signoff sim signoff/skycalbias.toml flow --corner tt --out build/flow

.PHONY: logic-tb reset-test route
