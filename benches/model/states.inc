* ==============================================================================
* states.inc -- every cell enable at one level through kit buffers
* ==============================================================================
* enable 1 turns all eighteen cells on and enable 0 turns them all off. The
* model splits each between the cells by their finger counts.

vlevel level 0 {enable * vddd}

xbuffer0  en0  level vddd 0 sg13g2_buf_1
xbuffer1  en1  level vddd 0 sg13g2_buf_1
xbuffer2  en2  level vddd 0 sg13g2_buf_1
xbuffer3  en3  level vddd 0 sg13g2_buf_1
xbuffer4  en4  level vddd 0 sg13g2_buf_1
xbuffer5  en5  level vddd 0 sg13g2_buf_1
xbuffer6  en6  level vddd 0 sg13g2_buf_1
xbuffer7  en7  level vddd 0 sg13g2_buf_1
xbuffer8  en8  level vddd 0 sg13g2_buf_1
xbuffer9  en9  level vddd 0 sg13g2_buf_1
xbuffer10 en10 level vddd 0 sg13g2_buf_1
xbuffer11 en11 level vddd 0 sg13g2_buf_1
xbuffer12 en12 level vddd 0 sg13g2_buf_1
xbuffer13 en13 level vddd 0 sg13g2_buf_1
xbuffer14 en14 level vddd 0 sg13g2_buf_1
xbuffer15 en15 level vddd 0 sg13g2_buf_1
xbuffer16 en16 level vddd 0 sg13g2_buf_1
xbuffer17 en17 level vddd 0 sg13g2_buf_1
