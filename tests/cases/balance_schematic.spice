* Schematic for the tests/test_balance.py netlists: one latch between two inputs
.subckt latch inp inn s sb l lb out outb vdda vssa
.ends latch

.subckt pair p n s sb l lb q vdda vssa
xa p n s sb l lb q qb vdda vssa latch
.ends pair
