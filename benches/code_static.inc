* -----------------------------------------------------------------------------
* code_static.inc  Tester drivers holding the DAC code
* -----------------------------------------------------------------------------
* Each pin is driven to vdd or 0 V through 1 kOhm, as a tester channel
* would. Decks that step the code bring drivers of their own.
.param code=77

Vcode7  drive7 0      {vdd * (floor(code / 128) - 2 * floor(code / 256))}
Vcode6  drive6 0      {vdd * (floor(code / 64) - 2 * floor(code / 128))}
Vcode5  drive5 0      {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vcode4  drive4 0      {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vcode3  drive3 0      {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode2  drive2 0      {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode1  drive1 0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode0  drive0 0      {vdd * (code - 2 * floor(code / 2))}
Rcode7  drive7 code7  1k
Rcode6  drive6 code6  1k
Rcode5  drive5 code5  1k
Rcode4  drive4 code4  1k
Rcode3  drive3 code3  1k
Rcode2  drive2 code2  1k
Rcode1  drive1 code1  1k
Rcode0  drive0 code0  1k
