.subckt mirror vdd vss drain tail rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cha chb capa capb
.ends mirror
