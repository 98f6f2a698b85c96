# Device and delay tables at the typical corner

devices := nfet.csv pfet.csv nfet_gmid.csv pfet_gmid.csv
delays := pseudo_nmos.csv inverter.csv

.PHONY: all tables clean

all tables: $(devices) $(delays)

$(devices) &: devices.spice generate.py ../benches/corner
	python3 generate.py devices

$(delays) &: delays.spice generate.py ../benches/corner
	python3 generate.py delays

clean:
	rm -f $(devices) $(delays)
	rm -rf ../build/tables
