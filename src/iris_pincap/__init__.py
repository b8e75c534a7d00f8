"""iris-pincap: pin capacitance of interface cells."""
