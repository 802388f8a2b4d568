"""alfspan LNA measurement and design code."""
