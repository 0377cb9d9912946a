* Tile load
.subckt tile_load vout vss level

* Draw level (in volts) as milliamperes. The current fades below about 0.3 V,
* as a logic tile's does, so a cold start never pulls the output below ground.
Btile vout vss i = 1m*v(level, vss)*tanh(max(v(vout, vss), 0)/0.1)

.ends tile_load
