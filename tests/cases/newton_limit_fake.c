#include "newton_limit_fake.h"

#ifndef OSDI_MINOR
#define OSDI_MINOR 4
#endif

static node_t nodes[FAKE_NODES] = {
    {.name = "a"}, {.name = "b"}, {.name = "g"}, {.name = "c"}, {.name = "i", .is_flow = true}, {.name = "d"},
};

double seen_eval[FAKE_NODES];
double seen_rhs[FAKE_NODES];
double seen_alpha;
uint32_t eval_result;

static void record(double *seen, const void *inst, const double *solve)
{
    const instance_t *instance = inst;
    for (int i = 0; i < FAKE_NODES; i++)
        seen[i] = solve[instance->mapping[i]];
}

static uint32_t eval(void *handle, void *inst, void *model, sim_info_t *info)
{
    record(seen_eval, inst, info->prev_solve);
    return eval_result;
}

static void load_spice_rhs_dc(void *inst, void *model, double *dst, double *prev_solve)
{
    record(seen_rhs, inst, prev_solve);
    seen_alpha = 0;
}

static void load_spice_rhs_tran(void *inst, void *model, double *dst, double *prev_solve, double alpha)
{
    record(seen_rhs, inst, prev_solve);
    seen_alpha = alpha;
}

/* a library without the table exports its device under another name */
#ifdef NO_TABLE
#define OSDI_DESCRIPTORS device_descriptors
#else
const uint32_t OSDI_VERSION_MAJOR = 0;
const uint32_t OSDI_VERSION_MINOR = OSDI_MINOR;
const uint32_t OSDI_NUM_DESCRIPTORS = 1;
const uint32_t OSDI_DESCRIPTOR_SIZE = sizeof(descriptor_t);
#endif

descriptor_t OSDI_DESCRIPTORS[1] = {{
    .name = "fake",
    .num_nodes = FAKE_NODES,
    .num_terminals = 3,
    .nodes = nodes,
    .node_mapping_offset = offsetof(instance_t, mapping),
    .instance_size = sizeof(instance_t),
    .eval = eval,
    .load_spice_rhs_dc = load_spice_rhs_dc,
    .load_spice_rhs_tran = load_spice_rhs_tran,
}};
