#include <stdbool.h>
#include <stddef.h>
#include <stdint.h>

#define CALC_RESIST_RESIDUAL 1
#define CALC_REACT_RESIDUAL 2
#define CALC_RESIST_JACOBIAN 4
#define CALC_REACT_JACOBIAN 8
#define CALC_NOISE 16
#define CALC_OP 32
#define CALC_RESIST_LIM_RHS 64
#define CALC_REACT_LIM_RHS 128
#define ENABLE_LIM 256
#define ANALYSIS_DC 2048
#define ANALYSIS_TRAN 8192
#define ANALYSIS_STATIC 32768
#define EVAL_RET_FLAG_LIM 1
#define EVAL_RET_FLAG_FINISH 4

/* nodes a, b, g, c, i and d, in this order */
#define FAKE_NODES 6

typedef struct {
    char **names;
    double *values;
    char **string_names;
    char **string_values;
} sim_paras_t;

typedef struct {
    sim_paras_t paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} sim_info_t;

typedef struct {
    char *name;
    char *units;
    char *residual_units;
    uint32_t resist_residual_off;
    uint32_t react_residual_off;
    uint32_t resist_limit_rhs_off;
    uint32_t react_limit_rhs_off;
    bool is_flow;
} node_t;

/* the OSDI 0.4 descriptor up to the transient load, padded to its full size */
typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    node_t *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    uint32_t (*eval)(void *handle, void *inst, void *model, sim_info_t *info);
    void *load_noise;
    void *load_residual_resist;
    void *load_residual_react;
    void *load_limit_rhs_resist;
    void *load_limit_rhs_react;
    void (*load_spice_rhs_dc)(void *inst, void *model, double *dst, double *prev_solve);
    void (*load_spice_rhs_tran)(void *inst, void *model, double *dst, double *prev_solve, double alpha);
    char rest[144];
} descriptor_t;

_Static_assert(sizeof(descriptor_t) == 360, "an OSDI 0.4 descriptor has 360 bytes");

typedef struct {
    double state[3];
    uint32_t mapping[FAKE_NODES];
} instance_t;
