* ======================================================================
* cdac_array.spice  One side's binary-weighted MIM array
* ======================================================================
* Written by spice/cdac_array.py; edit the script, not this file.
* Unit: sky130_fd_pr__cap_mim_m3_1 square of 1.55 um, top plate on capm,
* one drawable step above the smallest that the budget accepts at ff_hot.
* No wire loads: the drawn array's extraction carries them.

.subckt cdac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd avss

* b8  256 units
xc8_0 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_2 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_3 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_4 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_5 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_6 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_7 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_8 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_9 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_10 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_11 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_12 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_13 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_14 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_15 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_16 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_17 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_18 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_19 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_20 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_21 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_22 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_23 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_24 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_25 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_26 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_27 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_28 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_29 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_30 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_31 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_32 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_33 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_34 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_35 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_36 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_37 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_38 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_39 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_40 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_41 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_42 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_43 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_44 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_45 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_46 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_47 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_48 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_49 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_50 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_51 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_52 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_53 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_54 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_55 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_56 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_57 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_58 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_59 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_60 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_61 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_62 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_63 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_64 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_65 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_66 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_67 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_68 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_69 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_70 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_71 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_72 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_73 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_74 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_75 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_76 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_77 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_78 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_79 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_80 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_81 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_82 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_83 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_84 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_85 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_86 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_87 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_88 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_89 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_90 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_91 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_92 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_93 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_94 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_95 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_96 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_97 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_98 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_99 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_100 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_101 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_102 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_103 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_104 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_105 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_106 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_107 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_108 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_109 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_110 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_111 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_112 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_113 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_114 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_115 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_116 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_117 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_118 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_119 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_120 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_121 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_122 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_123 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_124 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_125 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_126 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_127 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_128 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_129 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_130 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_131 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_132 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_133 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_134 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_135 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_136 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_137 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_138 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_139 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_140 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_141 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_142 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_143 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_144 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_145 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_146 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_147 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_148 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_149 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_150 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_151 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_152 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_153 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_154 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_155 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_156 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_157 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_158 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_159 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_160 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_161 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_162 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_163 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_164 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_165 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_166 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_167 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_168 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_169 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_170 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_171 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_172 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_173 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_174 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_175 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_176 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_177 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_178 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_179 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_180 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_181 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_182 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_183 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_184 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_185 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_186 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_187 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_188 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_189 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_190 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_191 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_192 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_193 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_194 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_195 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_196 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_197 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_198 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_199 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_200 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_201 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_202 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_203 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_204 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_205 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_206 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_207 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_208 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_209 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_210 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_211 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_212 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_213 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_214 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_215 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_216 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_217 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_218 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_219 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_220 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_221 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_222 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_223 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_224 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_225 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_226 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_227 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_228 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_229 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_230 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_231 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_232 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_233 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_234 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_235 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_236 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_237 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_238 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_239 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_240 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_241 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_242 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_243 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_244 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_245 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_246 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_247 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_248 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_249 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_250 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_251 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_252 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_253 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_254 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc8_255 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b7  128 units
xc7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_3 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_4 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_5 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_6 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_7 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_8 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_9 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_10 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_11 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_12 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_13 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_14 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_15 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_16 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_17 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_18 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_19 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_20 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_21 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_22 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_23 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_24 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_25 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_26 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_27 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_28 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_29 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_30 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_31 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_32 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_33 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_34 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_35 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_36 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_37 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_38 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_39 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_40 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_41 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_42 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_43 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_44 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_45 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_46 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_47 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_48 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_49 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_50 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_51 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_52 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_53 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_54 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_55 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_56 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_57 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_58 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_59 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_60 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_61 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_62 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_63 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_64 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_65 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_66 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_67 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_68 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_69 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_70 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_71 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_72 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_73 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_74 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_75 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_76 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_77 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_78 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_79 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_80 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_81 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_82 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_83 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_84 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_85 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_86 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_87 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_88 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_89 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_90 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_91 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_92 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_93 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_94 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_95 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_96 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_97 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_98 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_99 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_100 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_101 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_102 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_103 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_104 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_105 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_106 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_107 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_108 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_109 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_110 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_111 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_112 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_113 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_114 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_115 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_116 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_117 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_118 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_119 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_120 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_121 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_122 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_123 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_124 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_125 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_126 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc7_127 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b6  64 units
xc6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_2 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_3 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_4 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_5 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_6 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_7 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_8 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_9 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_10 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_11 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_12 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_13 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_14 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_15 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_16 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_17 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_18 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_19 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_20 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_21 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_22 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_23 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_24 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_25 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_26 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_27 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_28 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_29 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_30 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_31 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_32 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_33 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_34 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_35 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_36 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_37 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_38 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_39 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_40 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_41 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_42 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_43 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_44 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_45 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_46 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_47 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_48 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_49 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_50 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_51 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_52 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_53 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_54 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_55 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_56 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_57 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_58 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_59 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_60 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_61 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_62 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc6_63 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b5  32 units
xc5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_2 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_3 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_4 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_5 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_6 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_7 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_8 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_9 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_10 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_11 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_12 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_13 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_14 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_15 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_16 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_17 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_18 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_19 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_20 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_21 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_22 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_23 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_24 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_25 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_26 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_27 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_28 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_29 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_30 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc5_31 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b4  16 units
xc4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_1 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_2 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_3 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_4 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_5 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_6 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_7 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_8 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_9 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b3  8 units
xc3_0 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_1 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_2 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_3 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_4 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_5 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_6 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc3_7 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b2  4 units
xc2_0 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc2_1 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc2_2 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc2_3 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b1  2 units
xc1_0 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xc1_1 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* b0  1 unit
xc0_0 top b0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* dummy unit, plate held at VREF
xcd top bd sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
.ends cdac_array
