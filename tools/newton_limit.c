#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* field offsets in an OSDI 0.4 descriptor, node record and simulator info */
#define DESCR_SIZE 360
#define DESCR_NUM_NODES 8
#define DESCR_NODES 16
#define DESCR_NODE_MAPPING 96
#define DESCR_EVAL 152
#define DESCR_RHS_DC 200
#define DESCR_RHS_TRAN 208
#define NODE_SIZE 48
#define NODE_IS_FLOW 40
#define NODE_REACT_RESIDUAL 28
#define INFO_ABSTIME 32
#define INFO_PREV_SOLVE 40
#define INFO_FLAGS 64

/* sim-info and eval result flags */
#define CALC_REACT_RESIDUAL 2
#define ANALYSIS_TRAN 8192
#define EVAL_RET_FLAG_LIM 1

#define MAX_MODELS 8

typedef uint32_t (*eval_fn)(void *, void *, void *, void *);
typedef void (*rhs_dc_fn)(void *, void *, double *, double *);
typedef void (*rhs_tran_fn)(void *, void *, double *, double *, double);

typedef struct {
    char *descriptor;
    uint32_t nodes;
    uint32_t mapping_offset;
    uint8_t *is_flow;
    uint32_t *react_off;
    eval_fn eval;
    rhs_dc_fn rhs_dc;
    rhs_tran_fn rhs_tran;
} model_t;

typedef struct {
    void *inst;
    const model_t *model;
    uint32_t *mapping;
    uint32_t *unknowns;
    double *recorded;
    double *limited;
    double *saved;
    double *evalled;
    double *charge;
    int has_eval;
    int bypassing;
    int charge_saved;
    uint32_t top;
    const double *solve;
    double time;
    uint32_t count;
    int started;
    int pending;
} instance_t;

static model_t models[MAX_MODELS];
static int model_count;

static double step = 1.0;
static double bypass = 0.0;
static long bypassed;
static void *first_instance;
static long evaluations, limited_count, iterates;
static long pending_count;

static instance_t **table;
static size_t capacity, filled;
static int table_bits;

static void fail(const char *message, const char *file)
{
    fprintf(stderr, "newton_limit: %s %s\n", file, message);
    exit(1);
}

static size_t slot_of(const void *inst)
{
    return (size_t)(((uint64_t)(uintptr_t)inst * 0x9e3779b97f4a7c15ull) >> (64 - table_bits));
}

static instance_t **find_slot(const void *inst)
{
    for (size_t slot = slot_of(inst);; slot = (slot + 1) & (capacity - 1))
        if (!table[slot] || table[slot]->inst == inst)
            return &table[slot];
}

static instance_t *find(const void *inst)
{
    return table ? *find_slot(inst) : NULL;
}

static void place(instance_t *record)
{
    size_t slot = slot_of(record->inst);
    while (table[slot])
        slot = (slot + 1) & (capacity - 1);
    table[slot] = record;
}

static void grow(void)
{
    instance_t **old = table;
    size_t old_capacity = capacity;
    table_bits = table_bits ? table_bits + 1 : 12;
    capacity = (size_t)1 << table_bits;
    table = calloc(capacity, sizeof *table);
    if (!table)
        fail("has no memory for the instance table", "newton_limit.so");
    for (size_t i = 0; i < old_capacity; i++)
        if (old[i])
            place(old[i]);
    free(old);
}

/* distinct unknowns of the potential nodes, without ground */
static void map_unknowns(const model_t *model, instance_t *record, const uint32_t *mapping)
{
    memcpy(record->mapping, mapping, model->nodes * sizeof(uint32_t));
    record->count = 0;
    record->top = 0;
    for (uint32_t i = 0; i < model->nodes; i++)
        if (mapping[i] != UINT32_MAX && mapping[i] > record->top)
            record->top = mapping[i];
    for (uint32_t i = 0; i < model->nodes; i++) {
        uint32_t unknown = mapping[i];
        if (model->is_flow[i] || unknown == 0 || unknown == UINT32_MAX)
            continue;
        uint32_t k = 0;
        while (k < record->count && record->unknowns[k] != unknown)
            k++;
        if (k == record->count)
            record->unknowns[record->count++] = unknown;
    }
    record->started = 0;
    record->has_eval = 0;
}

/* memory freed by one model can hold another model's instance later, so the record follows the model */
static instance_t *lookup(const model_t *model, void *inst)
{
    if (2 * (filled + 1) > capacity)
        grow();
    instance_t **slot = find_slot(inst);
    if (*slot && (*slot)->model == model)
        return *slot;
    if (*slot) {
        pending_count -= (*slot)->pending;
        free(*slot);
        filled--;
    }

    size_t nodes = model->nodes;
    instance_t *record = calloc(1, sizeof *record + 2 * nodes * sizeof(uint32_t) + 5 * nodes * sizeof(double));
    if (!record)
        fail("has no memory for an instance record", "newton_limit.so");
    double *values = (double *)(record + 1);
    record->recorded = values;
    record->limited = values + nodes;
    record->saved = values + 2 * nodes;
    record->evalled = values + 3 * nodes;
    record->charge = values + 4 * nodes;
    record->mapping = (uint32_t *)(values + 5 * nodes);
    record->unknowns = record->mapping + nodes;
    record->inst = inst;
    record->model = model;
    map_unknowns(model, record, (const uint32_t *)((char *)inst + model->mapping_offset));
    *slot = record;
    filled++;
    return record;
}

static void swap_in(instance_t *record, double *solve)
{
    for (uint32_t k = 0; k < record->count; k++) {
        record->saved[k] = solve[record->unknowns[k]];
        solve[record->unknowns[k]] = record->limited[k];
    }
}

static void swap_out(const instance_t *record, double *solve)
{
    for (uint32_t k = 0; k < record->count; k++)
        solve[record->unknowns[k]] = record->saved[k];
}

static void drop_pending(instance_t *record)
{
    if (record && record->pending) {
        record->pending = 0;
        pending_count--;
    }
}

static void hold_for_load(instance_t *record, double *solve)
{
    if (!record->pending) {
        record->pending = 1;
        pending_count++;
    }
    record->solve = solve;
}

/* record->limited holds the voltages this iterate evaluates the device at. With a bypass set, a device
   whose voltages all lie within it of those of its last evaluation is not evaluated again, as SPICE's
   own models do: its stored currents, charges and derivatives stand, and its load linearizes around the
   voltages they were made at. The linearization's error is second order in the bypass: for a transistor
   in weak inversion about (bypass / n Vt)^2 / 2 of its current, 4e-6 at 0.1 mV */
static uint32_t evaluate(const model_t *model, instance_t *record, void *handle, void *inst, void *model_data,
                         void *info, double *solve, int clamped)
{
    if (bypass > 0 && record->has_eval && !clamped) {
        int near = 1;
        for (uint32_t k = 0; k < record->count && near; k++)
            near = fabs(record->limited[k] - record->evalled[k]) < bypass;
        if (near) {
            /* the stored evaluation stands; its load linearizes around the voltages it was made at */
            memcpy(record->limited, record->evalled, record->count * sizeof(double));
            hold_for_load(record, solve);
            bypassed++;
            record->bypassing = 1;
            return 0;
        }
    }
    memcpy(record->evalled, record->limited, record->count * sizeof(double));
    record->has_eval = 1;
    record->bypassing = 0;
    record->charge_saved = 0;
    if (!clamped)
        return model->eval(handle, inst, model_data, info);
    swap_in(record, solve);
    uint32_t result = model->eval(handle, inst, model_data, info);
    swap_out(record, solve);
    hold_for_load(record, solve);
    limited_count++;
    return result | EVAL_RET_FLAG_LIM;
}

static uint32_t eval_common(int index, void *handle, void *inst, void *model_data, void *info)
{
    const model_t *model = &models[index];

    evaluations++;
    if (!first_instance)
        first_instance = inst;
    else if (inst == first_instance)
        iterates++;

    uint32_t flags = *(const uint32_t *)((char *)info + INFO_FLAGS);
    int transient = (flags & (ANALYSIS_TRAN | CALC_REACT_RESIDUAL)) == (ANALYSIS_TRAN | CALC_REACT_RESIDUAL);
    if (step <= 0 || !transient) {
        instance_t *known = find(inst);
        if (known && known->model == model) {
            known->has_eval = 0;
            known->bypassing = 0;
            known->charge_saved = 0;
        }
        if (pending_count)
            drop_pending(known);
        return model->eval(handle, inst, model_data, info);
    }

    instance_t *record = lookup(model, inst);
    double *solve = *(double **)((char *)info + INFO_PREV_SOLVE);
    double time = *(const double *)((char *)info + INFO_ABSTIME);
    const uint32_t *mapping = (const uint32_t *)((char *)inst + model->mapping_offset);
    drop_pending(record);
    if (memcmp(mapping, record->mapping, model->nodes * sizeof(uint32_t)))
        map_unknowns(model, record, mapping);

    /* first iterate of an attempt */
    if (!record->started || time != record->time) {
        record->started = 1;
        record->time = time;
        for (uint32_t k = 0; k < record->count; k++)
            record->recorded[k] = solve[record->unknowns[k]];
        memcpy(record->limited, record->recorded, record->count * sizeof(double));
        return evaluate(model, record, handle, inst, model_data, info, solve, 0);
    }

    /* a non-finite iterate is held at the recorded voltage */
    int clamped = 0;
    for (uint32_t k = 0; k < record->count; k++) {
        double value = solve[record->unknowns[k]];
        double held = record->recorded[k];
        if (isfinite(held) && !(fabs(value - held) <= step)) {
            value = isnan(value) ? held : value > held ? held + step : held - step;
            clamped = 1;
        }
        record->limited[k] = value;
    }
    memcpy(record->recorded, record->limited, record->count * sizeof(double));
    return evaluate(model, record, handle, inst, model_data, info, solve, clamped);
}

/* the load after a limited eval must linearize around the same voltages */
static instance_t *take_pending(void *inst, const double *solve)
{
    if (!pending_count)
        return NULL;
    instance_t *record = find(inst);
    if (!record || !record->pending || record->solve != solve)
        return NULL;
    drop_pending(record);
    return record;
}

static void rhs_dc_common(int index, void *inst, void *model_data, double *dst, double *solve)
{
    instance_t *record = take_pending(inst, solve);
    if (!record) {
        models[index].rhs_dc(inst, model_data, dst, solve);
        return;
    }
    swap_in(record, solve);
    models[index].rhs_dc(inst, model_data, dst, solve);
    swap_out(record, solve);
}

/* a device that moved less than this since its evaluation keeps its charges as they were */
#define STILL 1e-9

static double *scratch_solve, *scratch_tran, *scratch_dc;
static size_t scratch_size;

static void grow_scratch(size_t size)
{
    if (size <= scratch_size)
        return;
    size_t next = scratch_size ? scratch_size : 4096;
    while (next < size)
        next *= 2;
    scratch_solve = realloc(scratch_solve, next * sizeof(double));
    scratch_tran = realloc(scratch_tran, next * sizeof(double));
    scratch_dc = realloc(scratch_dc, next * sizeof(double));
    if (!scratch_solve || !scratch_tran || !scratch_dc)
        fail("has no memory for its scratch vectors", "newton_limit.so");
    memset(scratch_solve + scratch_size, 0, (next - scratch_size) * sizeof(double));
    scratch_size = next;
}

/* a bypassed device keeps its evaluation at the voltages e; its charges are carried to the present
   iterate v along its own capacitances, q(e) + C (v - e), so that the charge ngspice stores and
   integrates is the linearized charge at v and no charge is lost between steps */
static void rhs_tran_bypassed(const model_t *model, instance_t *record, void *inst, void *model_data, double *dst,
                              double *solve, double alpha)
{
    char *data = inst;
    if (!record->charge_saved) {
        for (uint32_t i = 0; i < model->nodes; i++)
            if (model->react_off[i] != UINT32_MAX)
                record->charge[i] = *(double *)(data + model->react_off[i]);
        record->charge_saved = 1;
    }
    double largest = 0;
    for (uint32_t k = 0; k < record->count; k++) {
        double moved = fabs(solve[record->unknowns[k]] - record->evalled[k]);
        if (moved > largest)
            largest = moved;
    }
    if (!(largest >= STILL)) {
        swap_in(record, solve);
        model->rhs_tran(inst, model_data, dst, solve, alpha);
        swap_out(record, solve);
        for (uint32_t i = 0; i < model->nodes; i++)
            if (model->react_off[i] != UINT32_MAX)
                *(double *)(data + model->react_off[i]) = record->charge[i];
        return;
    }
    grow_scratch((size_t)record->top + 1);
    for (uint32_t k = 0; k < record->count; k++)
        scratch_solve[record->unknowns[k]] = solve[record->unknowns[k]] - record->evalled[k];
    for (uint32_t i = 0; i < model->nodes; i++)
        if (record->mapping[i] != UINT32_MAX) {
            scratch_tran[record->mapping[i]] = 0;
            scratch_dc[record->mapping[i]] = 0;
        }
    /* with the step as the solution, the transient load less the static one is C (v - e) */
    model->rhs_tran(inst, model_data, scratch_tran, scratch_solve, 1.0);
    model->rhs_dc(inst, model_data, scratch_dc, scratch_solve);
    for (uint32_t k = 0; k < record->count; k++)
        scratch_solve[record->unknowns[k]] = 0;

    swap_in(record, solve);
    model->rhs_tran(inst, model_data, dst, solve, alpha);
    swap_out(record, solve);

    for (uint32_t i = 0; i < model->nodes; i++) {
        if (model->react_off[i] == UINT32_MAX)
            continue;
        uint32_t unknown = record->mapping[i];
        double moved = 0;
        int first = unknown != 0 && unknown != UINT32_MAX;
        for (uint32_t j = 0; j < i && first; j++)
            first = !(model->react_off[j] != UINT32_MAX && record->mapping[j] == unknown);
        if (first) {
            moved = scratch_tran[unknown] - scratch_dc[unknown];
            dst[unknown] += alpha * moved;
        }
        *(double *)(data + model->react_off[i]) = record->charge[i] + moved;
    }
}

static void rhs_tran_common(int index, void *inst, void *model_data, double *dst, double *solve, double alpha)
{
    instance_t *record = take_pending(inst, solve);
    if (record && record->bypassing) {
        rhs_tran_bypassed(&models[index], record, inst, model_data, dst, solve, alpha);
        return;
    }
    if (!record) {
        models[index].rhs_tran(inst, model_data, dst, solve, alpha);
        return;
    }
    swap_in(record, solve);
    models[index].rhs_tran(inst, model_data, dst, solve, alpha);
    swap_out(record, solve);
}

#define WRAP(i)                                                                                            \
    static uint32_t eval_##i(void *h, void *inst, void *m, void *info)                                     \
    {                                                                                                      \
        return eval_common(i, h, inst, m, info);                                                           \
    }                                                                                                      \
    static void rhs_dc_##i(void *inst, void *m, double *dst, double *solve)                                \
    {                                                                                                      \
        rhs_dc_common(i, inst, m, dst, solve);                                                             \
    }                                                                                                      \
    static void rhs_tran_##i(void *inst, void *m, double *dst, double *solve, double alpha)                \
    {                                                                                                      \
        rhs_tran_common(i, inst, m, dst, solve, alpha);                                                    \
    }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static const eval_fn eval_wrappers[MAX_MODELS] = {eval_0, eval_1, eval_2, eval_3,
                                                  eval_4, eval_5, eval_6, eval_7};
static const rhs_dc_fn rhs_dc_wrappers[MAX_MODELS] = {rhs_dc_0, rhs_dc_1, rhs_dc_2, rhs_dc_3,
                                                      rhs_dc_4, rhs_dc_5, rhs_dc_6, rhs_dc_7};
static const rhs_tran_fn rhs_tran_wrappers[MAX_MODELS] = {rhs_tran_0, rhs_tran_1, rhs_tran_2, rhs_tran_3,
                                                          rhs_tran_4, rhs_tran_5, rhs_tran_6, rhs_tran_7};

static void wrap(char *descr, const char *file)
{
    for (int k = 0; k < model_count; k++)
        if (models[k].descriptor == descr)
            return;
    if (model_count == MAX_MODELS)
        fail("holds one model too many for the limiter", file);

    long page = sysconf(_SC_PAGESIZE);
    uintptr_t start = (uintptr_t)descr & ~(uintptr_t)(page - 1);
    if (mprotect((void *)start, (uintptr_t)(descr + DESCR_SIZE) - start, PROT_READ | PROT_WRITE))
        fail("has a descriptor that cannot be made writable", file);

    model_t *model = &models[model_count];
    model->descriptor = descr;
    model->nodes = *(uint32_t *)(descr + DESCR_NUM_NODES);
    model->mapping_offset = *(uint32_t *)(descr + DESCR_NODE_MAPPING);
    model->is_flow = calloc(model->nodes ? model->nodes : 1, 1);
    model->react_off = calloc(model->nodes ? model->nodes : 1, sizeof(uint32_t));
    if (!model->is_flow || !model->react_off)
        fail("has no memory for its node list", file);
    const char *nodes = *(char **)(descr + DESCR_NODES);
    for (uint32_t i = 0; i < model->nodes; i++)
    {
        model->is_flow[i] = *(const uint8_t *)(nodes + i * NODE_SIZE + NODE_IS_FLOW);
        model->react_off[i] = *(const uint32_t *)(nodes + i * NODE_SIZE + NODE_REACT_RESIDUAL);
    }

    model->eval = *(eval_fn *)(descr + DESCR_EVAL);
    model->rhs_dc = *(rhs_dc_fn *)(descr + DESCR_RHS_DC);
    model->rhs_tran = *(rhs_tran_fn *)(descr + DESCR_RHS_TRAN);
    if (!model->eval || !model->rhs_dc || !model->rhs_tran)
        fail("has a descriptor without eval or load functions", file);
    *(eval_fn *)(descr + DESCR_EVAL) = eval_wrappers[model_count];
    *(rhs_dc_fn *)(descr + DESCR_RHS_DC) = rhs_dc_wrappers[model_count];
    *(rhs_tran_fn *)(descr + DESCR_RHS_TRAN) = rhs_tran_wrappers[model_count];
    model_count++;
}

/* ngspice loads every .osdi through dlopen, so its descriptors are patched before first use.
   a library the limiter cannot wrap stops the run, because it would otherwise run unlimited */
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
    uint32_t *major = dlsym(library, "OSDI_VERSION_MAJOR");
    uint32_t *minor = dlsym(library, "OSDI_VERSION_MINOR");
    if (!table || !count || !size || !major || !minor)
        fail("has no OSDI descriptor table", file);
    if (*major != 0 || *minor != 4 || *size != DESCR_SIZE) {
        char message[128];
        snprintf(message, sizeof message, "is OSDI %u.%u with %u-byte descriptors, not OSDI 0.4", *major, *minor,
                 *size);
        fail(message, file);
    }
    for (uint32_t i = 0; i < *count; i++)
        wrap(table + (size_t)i * DESCR_SIZE, file);
    return library;
}

static double volts_from(const char *name, double fallback, const char *message)
{
    const char *text = getenv(name);
    if (!text || !*text)
        return fallback;
    char *end;
    double volts = strtod(text, &end);
    if (*end || !isfinite(volts) || volts < 0)
        fail(message, text);
    return volts;
}

__attribute__((constructor)) static void start(void)
{
    step = volts_from("NEWTON_LIMIT_VOLTS", step, "is not a step in volts (NEWTON_LIMIT_VOLTS)");
    bypass = volts_from("NEWTON_BYPASS_VOLTS", bypass, "is not a bypass in volts (NEWTON_BYPASS_VOLTS)");
}

__attribute__((destructor)) static void finish(void)
{
    if (!model_count)
        return;
    fprintf(stderr, "newton_limit: %d osdi models, %ld evaluations, %ld limited, %ld newton iterates, step %g V\n",
            model_count, evaluations, limited_count, iterates, step);
    fprintf(stderr, "newton_limit: %ld evaluations bypassed within %g V\n", bypassed, bypass);
}
