* knit_npn: Q1 (48 units) and Q2 (384 units), npn13G2 Nx=1 each
* written by spice/knit_npn.py; edit that script, not this file
.subckt knit_npn VA VQ2 VSS
* q1, 48 units at about 34 nA each
* self-heating off: 20 nW heats a unit by under 1 mK, and its thermal node stalls the operating point
XQ1_000 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_001 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_002 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_003 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_004 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_005 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_006 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_007 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_008 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_009 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_010 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_011 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_012 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_013 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_014 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_015 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_016 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_017 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_018 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_019 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_020 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_021 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_022 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_023 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_024 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_025 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_026 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_027 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_028 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_029 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_030 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_031 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_032 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_033 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_034 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_035 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_036 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_037 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_038 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_039 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_040 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_041 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_042 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_043 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_044 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_045 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_046 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_047 VA VA VSS VSS npn13G2 Nx=1 selft=0
* q2, 384 units, eight times the area of q1
XQ2_000 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_001 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_002 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_003 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_004 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_005 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_006 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_007 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_008 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_009 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_010 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_011 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_012 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_013 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_014 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_015 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_016 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_017 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_018 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_019 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_020 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_021 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_022 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_023 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_024 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_025 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_026 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_027 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_028 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_029 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_030 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_031 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_032 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_033 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_034 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_035 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_036 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_037 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_038 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_039 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_040 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_041 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_042 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_043 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_044 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_045 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_046 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_047 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_048 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_049 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_050 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_051 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_052 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_053 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_054 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_055 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_056 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_057 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_058 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_059 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_060 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_061 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_062 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_063 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_064 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_065 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_066 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_067 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_068 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_069 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_070 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_071 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_072 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_073 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_074 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_075 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_076 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_077 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_078 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_079 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_080 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_081 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_082 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_083 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_084 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_085 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_086 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_087 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_088 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_089 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_090 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_091 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_092 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_093 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_094 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_095 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_096 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_097 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_098 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_099 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_100 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_101 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_102 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_103 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_104 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_105 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_106 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_107 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_108 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_109 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_110 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_111 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_112 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_113 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_114 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_115 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_116 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_117 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_118 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_119 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_120 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_121 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_122 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_123 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_124 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_125 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_126 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_127 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_128 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_129 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_130 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_131 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_132 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_133 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_134 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_135 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_136 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_137 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_138 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_139 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_140 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_141 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_142 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_143 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_144 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_145 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_146 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_147 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_148 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_149 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_150 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_151 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_152 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_153 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_154 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_155 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_156 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_157 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_158 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_159 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_160 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_161 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_162 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_163 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_164 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_165 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_166 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_167 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_168 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_169 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_170 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_171 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_172 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_173 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_174 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_175 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_176 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_177 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_178 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_179 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_180 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_181 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_182 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_183 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_184 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_185 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_186 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_187 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_188 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_189 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_190 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_191 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_192 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_193 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_194 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_195 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_196 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_197 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_198 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_199 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_200 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_201 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_202 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_203 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_204 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_205 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_206 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_207 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_208 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_209 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_210 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_211 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_212 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_213 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_214 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_215 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_216 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_217 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_218 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_219 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_220 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_221 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_222 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_223 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_224 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_225 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_226 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_227 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_228 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_229 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_230 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_231 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_232 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_233 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_234 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_235 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_236 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_237 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_238 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_239 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_240 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_241 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_242 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_243 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_244 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_245 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_246 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_247 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_248 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_249 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_250 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_251 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_252 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_253 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_254 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_255 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_256 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_257 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_258 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_259 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_260 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_261 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_262 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_263 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_264 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_265 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_266 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_267 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_268 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_269 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_270 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_271 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_272 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_273 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_274 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_275 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_276 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_277 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_278 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_279 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_280 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_281 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_282 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_283 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_284 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_285 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_286 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_287 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_288 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_289 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_290 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_291 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_292 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_293 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_294 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_295 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_296 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_297 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_298 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_299 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_300 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_301 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_302 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_303 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_304 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_305 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_306 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_307 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_308 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_309 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_310 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_311 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_312 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_313 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_314 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_315 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_316 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_317 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_318 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_319 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_320 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_321 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_322 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_323 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_324 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_325 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_326 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_327 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_328 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_329 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_330 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_331 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_332 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_333 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_334 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_335 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_336 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_337 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_338 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_339 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_340 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_341 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_342 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_343 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_344 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_345 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_346 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_347 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_348 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_349 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_350 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_351 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_352 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_353 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_354 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_355 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_356 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_357 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_358 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_359 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_360 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_361 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_362 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_363 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_364 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_365 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_366 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_367 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_368 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_369 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_370 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_371 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_372 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_373 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_374 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_375 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_376 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_377 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_378 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_379 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_380 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_381 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_382 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_383 VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0
.ends knit_npn
