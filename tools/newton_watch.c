#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* field offsets in an OSDI 0.4 descriptor and node record */
#define DESCR_NUM_NODES 8
#define DESCR_NODES 16
#define DESCR_NODE_MAPPING 96
#define DESCR_EVAL 152
#define NODE_SIZE 48
#define NODE_RESIST_RESIDUAL 24
#define NODE_REACT_RESIDUAL 28
#define INFO_ABSTIME 32
#define INFO_PREV_SOLVE 40

#define MAX_MODELS 8
#define RING 48
#define MAPPED 16384

typedef struct {
    uint32_t kind;
    const char *name;
} handle_t;

typedef uint32_t (*eval_fn)(void *, void *, void *, const void *);

static char *descriptors[MAX_MODELS];
static eval_fn originals[MAX_MODELS];
static int models;

static const char *out_dir = ".";
static double threshold = 5.0;
static FILE *excursions;
static FILE *mapping;
static void *first_instance;
static uint32_t unknowns;
static long iterates, above_threshold;
static double accepted_time, attempt_time = -1;
static int reported;

static void *mapped[MAPPED];
static int mapped_count;

static double *ring[RING];
static double ring_time[RING];
static long ring_count;

static FILE *open_out(const char *name)
{
    char path[4096];
    snprintf(path, sizeof path, "%s/%s", out_dir, name);
    return fopen(path, "w");
}

static uint32_t node_count(const char *descr)
{
    return *(const uint32_t *)(descr + DESCR_NUM_NODES);
}

static const char *node_record(const char *descr, uint32_t i)
{
    return *(char *const *)(descr + DESCR_NODES) + i * NODE_SIZE;
}

static uint32_t *node_mapping(const char *descr, void *inst)
{
    return (uint32_t *)((char *)inst + *(const uint32_t *)(descr + DESCR_NODE_MAPPING));
}

static double residual(const char *node, void *inst, int offset)
{
    uint32_t at = *(const uint32_t *)(node + offset);
    return at == UINT32_MAX ? 0 : *(double *)((char *)inst + at);
}

static void write_vector(const char *name, const double *values)
{
    FILE *f = open_out(name);
    if (!f)
        return;
    for (uint32_t i = 0; i < unknowns; i++)
        fprintf(f, "%u %.12g\n", i, values[i]);
    fclose(f);
}

/* iterates of the last RING newton steps, then the device that returned non-finite values */
static void report(const char *descr, void *inst, const char *name, double time, const double *solution)
{
    long start = ring_count > RING ? ring_count - RING : 0;
    for (long k = start; k < ring_count; k++) {
        char file[64];
        snprintf(file, sizeof file, "iterate_%ld.txt", k);
        write_vector(file, ring[k % RING]);
        fprintf(stderr, "newton_watch: iterate %ld at t=%.12g in iterate_%ld.txt\n", k, ring_time[k % RING], k);
    }
    fprintf(stderr, "newton_watch: non-finite result of %s at t=%.12g from a finite iterate\n", name, time);
    uint32_t *map = node_mapping(descr, inst);
    for (uint32_t i = 0; i < node_count(descr); i++) {
        const char *node = node_record(descr, i);
        fprintf(stderr, "  %-12s unknown %5u  v %-14.7g resist %-14.7g react %-14.7g\n", *(char *const *)node,
                map[i], map[i] < unknowns ? solution[map[i]] : NAN, residual(node, inst, NODE_RESIST_RESIDUAL),
                residual(node, inst, NODE_REACT_RESIDUAL));
    }
}

static void newton_step(const double *solution, double time)
{
    if (!unknowns)
        return;
    double largest = 0;
    uint32_t at = 0;
    for (uint32_t i = 0; i < unknowns; i++) {
        if (isnan(solution[i])) {
            largest = NAN;
            at = i;
            break;
        }
        if (fabs(solution[i]) > largest) {
            largest = fabs(solution[i]);
            at = i;
        }
    }
    iterates++;

    /* a later attempt means the last one was accepted */
    if (time != attempt_time) {
        if (time > attempt_time && attempt_time >= 0)
            accepted_time = attempt_time;
        attempt_time = time;
    }

    if (!(largest <= threshold)) {
        above_threshold++;
        if (!excursions) {
            excursions = open_out("excursions.txt");
            if (excursions)
                setvbuf(excursions, NULL, _IOLBF, 0);
        }
        if (excursions)
            fprintf(excursions, "%.12g %ld %g %u %.6g\n", time, iterates, largest, at, time - accepted_time);
    }
    int k = ring_count++ % RING;
    if (!ring[k])
        ring[k] = malloc(unknowns * sizeof(double));
    memcpy(ring[k], solution, unknowns * sizeof(double));
    ring_time[k] = time;
}

static int all_finite(const char *descr, void *inst, const double *solution, int results)
{
    uint32_t *map = node_mapping(descr, inst);
    for (uint32_t i = 0; i < node_count(descr); i++) {
        const char *node = node_record(descr, i);
        if (!results && map[i] < unknowns && !isfinite(solution[map[i]]))
            return 0;
        if (results && (!isfinite(residual(node, inst, NODE_RESIST_RESIDUAL)) ||
                        !isfinite(residual(node, inst, NODE_REACT_RESIDUAL))))
            return 0;
    }
    return 1;
}

static uint32_t eval_common(int model, void *handle, void *inst, void *model_data, const void *info)
{
    const char *descr = descriptors[model];
    const char *name = ((handle_t *)handle)->name;
    const double *solution = *(double *const *)((const char *)info + INFO_PREV_SOLVE);
    double time = *(const double *)((const char *)info + INFO_ABSTIME);

    /* every load evaluates the first instance once */
    if (!first_instance) {
        first_instance = inst;
        mapping = open_out("unknowns.txt");
        if (mapping)
            setvbuf(mapping, NULL, _IOLBF, 0);
    } else if (inst == first_instance) {
        newton_step(solution, time);
    }

    size_t slot = ((uintptr_t)inst >> 4) % MAPPED;
    while (mapped[slot] && mapped[slot] != inst && mapped_count < MAPPED / 2)
        slot = (slot + 1) % MAPPED;
    if (!mapped[slot] && mapped_count < MAPPED / 2) {
        mapped[slot] = inst;
        mapped_count++;
        uint32_t *map = node_mapping(descr, inst);
        for (uint32_t i = 0; i < node_count(descr); i++) {
            if (map[i] != UINT32_MAX && map[i] + 1 > unknowns && !iterates)
                unknowns = map[i] + 1;
            if (mapping)
                fprintf(mapping, "%u %s %s\n", map[i], name, *(char *const *)node_record(descr, i));
        }
    }

    int finite_in = all_finite(descr, inst, solution, 0);
    uint32_t flags = originals[model](handle, inst, model_data, info);
    if (finite_in && !reported && !all_finite(descr, inst, solution, 1)) {
        reported = 1;
        report(descr, inst, name, time, solution);
    }
    return flags;
}

#define WRAP(i) \
    static uint32_t eval_##i(void *h, void *inst, void *m, const void *info) { return eval_common(i, h, inst, m, info); }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static const eval_fn wrappers[MAX_MODELS] = {eval_0, eval_1, eval_2, eval_3, eval_4, eval_5, eval_6, eval_7};

/* ngspice loads every .osdi through dlopen, so its descriptors are patched before first use */
void *dlopen(const char *file, int flags)
{
    static void *(*next)(const char *, int);
    if (!next)
        next = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
    void *library = next(file, flags);
    if (!library || !file || !strstr(file, ".osdi"))
        return library;

    char *table = dlsym(library, "OSDI_DESCRIPTORS");
    uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    uint32_t *size = dlsym(library, "OSDI_DESCRIPTOR_SIZE");
    uint32_t *minor = dlsym(library, "OSDI_VERSION_MINOR");
    if (!table || !count || !size || !minor || *minor != 4) {
        fprintf(stderr, "newton_watch: %s is not OSDI 0.4, left alone\n", file);
        return library;
    }
    long page = sysconf(_SC_PAGESIZE);
    for (uint32_t i = 0; i < *count && models < MAX_MODELS; i++) {
        char *descr = table + i * *size;
        int seen = 0;
        for (int k = 0; k < models; k++)
            seen |= descriptors[k] == descr;
        if (seen)
            continue;
        uintptr_t start = (uintptr_t)descr & ~(uintptr_t)(page - 1);
        if (mprotect((void *)start, (uintptr_t)(descr + *size) - start, PROT_READ | PROT_WRITE))
            continue;
        descriptors[models] = descr;
        originals[models] = *(eval_fn *)(descr + DESCR_EVAL);
        *(eval_fn *)(descr + DESCR_EVAL) = wrappers[models];
        models++;
    }
    return library;
}

__attribute__((constructor)) static void start(void)
{
    if (getenv("NEWTON_WATCH_DIR"))
        out_dir = getenv("NEWTON_WATCH_DIR");
    if (getenv("NEWTON_WATCH_VOLTS"))
        threshold = atof(getenv("NEWTON_WATCH_VOLTS"));
}

__attribute__((destructor)) static void finish(void)
{
    if (!models)
        return;
    fprintf(stderr, "newton_watch: %d osdi models, %u unknowns, %ld newton iterates, %ld beyond %g V\n", models,
            unknowns, iterates, above_threshold, threshold);
    if (excursions)
        fclose(excursions);
    if (mapping)
        fclose(mapping);
}
