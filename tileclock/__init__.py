"""Scripts, measurements and the loop model of the tileclock PLL."""
