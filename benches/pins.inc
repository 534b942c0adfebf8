* Control pins through 1 kOhm: pd low, trim at its default code 4
vpd pd_source 0 0
vtrim2 trim2_source 0 {vdd}
rpd pd_source pd 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 trim2_source trim2 1k
