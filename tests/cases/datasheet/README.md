# cell

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| lb3..lb0 | input | bank bits |
| out | output | clock |

## Other
