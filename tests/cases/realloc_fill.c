/* realloc_fill.c: a heap for the co-simulation test, preloaded into ngspice by tests/seq.test.
 *
 * realloc() here always moves the block and fills every byte past the old block's usable size
 * with the pattern 01 00 00 00 00 00 00 00, counted from the new block's start. Read as 8-byte
 * XSPICE Digital_t values, that is {ONE, STRONG}: the heap content under which ngspice's d_cosim
 * drops the first rise of an output. d_cosim compares each output with its event state memory
 * before it has ever written it, and cm_event_alloc() grows that memory with realloc() and leaves
 * the new part unset, so what the heap held there decides whether the rise is passed on
 * (doc/design-notes.md, "Sequencer and co-simulation").
 */
#define _GNU_SOURCE
#include <malloc.h>
#include <stdlib.h>
#include <string.h>

void *realloc(void *old, size_t size)
{
    unsigned char *p;
    size_t         keep, i;

    if (old && size == 0) {
        free(old);
        return NULL;
    }
    p = malloc(size);
    if (!p)
        return NULL;
    for (i = 0; i < size; ++i)
        p[i] = (i % 8 == 0) ? 1 : 0;
    if (old) {
        keep = malloc_usable_size(old);
        memcpy(p, old, keep < size ? keep : size);
        free(old);
    }
    return p;
}
