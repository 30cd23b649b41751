* static trim pins, filter and its adc load
vtrim0 trim0 0 {vdd*(code%2)}
vtrim1 trim1 0 {vdd*(floor(code/2)%2)}
vtrim2 trim2 0 {vdd*(floor(code/4)%2)}
vtrim3 trim3 0 {vdd*(floor(code/8)%2)}
xdut vdd 0 inp inn outp outn vcmi trim0 trim1 trim2 trim3 jorf
cadcp outp 0 1p
cadcn outn 0 1p

* 200 ohm a leg from the common-mode reference; sp and sn are driven by the deck
rsp sp inp 200
rsn sn inn 200
