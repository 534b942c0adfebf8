* Control pins through 1 kOhm: pd low, trim at code 4 unless a row sets code
.param code = 4
vpd pd_source 0 0
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vdd * floor(code / 4)}
rpd pd_source pd 1k
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
