"""Reading, trim and error tools of the ondie-thermo temperature sensor."""
