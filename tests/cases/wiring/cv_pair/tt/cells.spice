* the kit-device instances of cv_pair as extracted at tt, cut down to the lines that venro.analysis.parasitics reads
.subckt cv_pair outp outn vtune sub
X0 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X1 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X2 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X3 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X4 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X5 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X6 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X7 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X8 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X9 vtune vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X10 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X11 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X12 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X13 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X14 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X15 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X16 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X17 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X18 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X19 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X20 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X21 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X22 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X23 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X24 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X25 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X26 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X27 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X28 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X29 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X30 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X31 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X32 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X33 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X34 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X35 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X36 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X37 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X38 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X39 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X40 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X41 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X42 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X43 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X44 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X45 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X46 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X47 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X48 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X49 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X50 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X51 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X52 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X53 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X54 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X55 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X56 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X57 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X58 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X59 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X60 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X61 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X62 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X63 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X64 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X65 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X66 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X67 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X68 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X69 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X70 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X71 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X72 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X73 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X74 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X75 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X76 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X77 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X78 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X79 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X80 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X81 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X82 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X83 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X84 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X85 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X86 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X87 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X88 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X89 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X90 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X91 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X92 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X93 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X94 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X95 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X96 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X97 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X98 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X99 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X100 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X101 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X102 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X103 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X104 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X105 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X106 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X107 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X108 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X109 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X110 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X111 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X112 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X113 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X114 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X115 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X116 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X117 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X118 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X119 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X120 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X121 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X122 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X123 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X124 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X125 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X126 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X127 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X128 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X129 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X130 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X131 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X132 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X133 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X134 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X135 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X136 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X137 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X138 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X139 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X140 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X141 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X142 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X143 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X144 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X145 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X146 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X147 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X148 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X149 vtune vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X150 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X151 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X152 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X153 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X154 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X155 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X156 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X157 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X158 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X159 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X160 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X161 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X162 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X163 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X164 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X165 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X166 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X167 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X168 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X169 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X170 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X171 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X172 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X173 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X174 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X175 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X176 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X177 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X178 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X179 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X180 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X181 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X182 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X183 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X184 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X185 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X186 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X187 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X188 outn vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X189 outp vtune sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
Cw0 outn outp 3.71855e-14
Cw3 outp sub 2.16325e-14
Cw4 outp vtune 1.2332e-13
.ends
