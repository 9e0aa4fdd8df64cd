"""munodt: benches and behavioural model of the read-data receiver slice."""
