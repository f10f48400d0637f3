# DEVICE TABLES

.PHONY: tables
tables:
	$(PYTHON) -m veesample.devtables --out build/tables
