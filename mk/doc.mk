# datasheet table of every locked row, from the last whole signoff run (outside CI)
VALUES ?= build/signoff/rx_lane/spec/values.csv
VALUES_RUN ?= signoff run$$(grep -q '"release": true' build/signoff/rx_lane/report.json && echo ' --release') of $$(date -r $(VALUES) +%F)

.PHONY: rows-table
rows-table: .venv/.stamp
	$(PYTHON) scripts/rows_table.py $(VALUES) --run "$(VALUES_RUN)" --out doc/rows.md
