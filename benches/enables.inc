* ==============================================================================
* enables.inc -- bench enable drivers with their own clamp
* ==============================================================================
* Each enable comes from a bench logic level through a kit buffer on vddd, as
* the decoder would drive it. The bench sets .param code and .param state;
* codes above 17 and state 3 are clamped here, apart from the decoder's own
* clamp.

.param codeeff  = {min(max(code, 0), 17)}
.param stateeff = {min(max(state, 0), 2)}

vlevel0  level0  0 {(0 <= codeeff) ? vddd : 0}
vlevel1  level1  0 {(1 <= codeeff) ? vddd : 0}
vlevel2  level2  0 {(2 <= codeeff) ? vddd : 0}
vlevel3  level3  0 {(3 <= codeeff) ? vddd : 0}
vlevel4  level4  0 {(4 <= codeeff) ? vddd : 0}
vlevel5  level5  0 {(5 <= codeeff) ? vddd : 0}
vlevel6  level6  0 {(6 <= codeeff) ? vddd : 0}
vlevel7  level7  0 {(7 <= codeeff) ? vddd : 0}
vlevel8  level8  0 {(8 <= codeeff) ? vddd : 0}
vlevel9  level9  0 {(9 <= codeeff) ? vddd : 0}
vlevel10 level10 0 {(10 <= codeeff) ? vddd : 0}
vlevel11 level11 0 {(11 <= codeeff) ? vddd : 0}
vlevel12 level12 0 {(12 <= codeeff) ? vddd : 0}
vlevel13 level13 0 {(13 <= codeeff) ? vddd : 0}
vlevel14 level14 0 {(14 <= codeeff) ? vddd : 0}
vlevel15 level15 0 {(15 <= codeeff) ? vddd : 0}
vlevel16 level16 0 {(16 <= codeeff) ? vddd : 0}
vlevel17 level17 0 {(17 <= codeeff) ? vddd : 0}

xbuffer0  en0  level0  vddd 0 sg13g2_buf_1
xbuffer1  en1  level1  vddd 0 sg13g2_buf_1
xbuffer2  en2  level2  vddd 0 sg13g2_buf_1
xbuffer3  en3  level3  vddd 0 sg13g2_buf_1
xbuffer4  en4  level4  vddd 0 sg13g2_buf_1
xbuffer5  en5  level5  vddd 0 sg13g2_buf_1
xbuffer6  en6  level6  vddd 0 sg13g2_buf_1
xbuffer7  en7  level7  vddd 0 sg13g2_buf_1
xbuffer8  en8  level8  vddd 0 sg13g2_buf_1
xbuffer9  en9  level9  vddd 0 sg13g2_buf_1
xbuffer10 en10 level10 vddd 0 sg13g2_buf_1
xbuffer11 en11 level11 vddd 0 sg13g2_buf_1
xbuffer12 en12 level12 vddd 0 sg13g2_buf_1
xbuffer13 en13 level13 vddd 0 sg13g2_buf_1
xbuffer14 en14 level14 vddd 0 sg13g2_buf_1
xbuffer15 en15 level15 vddd 0 sg13g2_buf_1
xbuffer16 en16 level16 vddd 0 sg13g2_buf_1
xbuffer17 en17 level17 vddd 0 sg13g2_buf_1

* tap selects, one-hot
vtaplevel0 taplevel0 0 {(stateeff == 0) ? vddd : 0}
vtaplevel1 taplevel1 0 {(stateeff == 1) ? vddd : 0}
vtaplevel2 taplevel2 0 {(stateeff == 2) ? vddd : 0}

xtapbuffer0 tap0 taplevel0 vddd 0 sg13g2_buf_1
xtapbuffer1 tap1 taplevel1 vddd 0 sg13g2_buf_1
xtapbuffer2 tap2 taplevel2 vddd 0 sg13g2_buf_1
