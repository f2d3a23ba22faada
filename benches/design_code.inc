* trim pins at the design code 16, the typical part's trim (trim4 high), each through 1 kOhm
vtrim0 tsrc0 0 dc 0
rtrim0 tsrc0 trim0 1k
vtrim1 tsrc1 0 dc 0
rtrim1 tsrc1 trim1 1k
vtrim2 tsrc2 0 dc 0
rtrim2 tsrc2 trim2 1k
vtrim3 tsrc3 0 dc 0
rtrim3 tsrc3 trim3 1k
vtrim4 tsrc4 0 dc {vdd}
rtrim4 tsrc4 trim4 1k
